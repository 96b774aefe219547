import importlib.machinery
import os
import types
from pathlib import Path

from . import NabixError, UsageError


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set")
    return Path(root)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise NabixError(f"{path}: technology file not found")

    loader = importlib.machinery.SourceFileLoader("nabix_tech", str(path))
    tech = types.ModuleType(loader.name)
    try:
        loader.exec_module(tech)
    except Exception as err:
        raise NabixError(f"{path}: technology file does not load: {err}") from err

    kit = getattr(tech, "kit", None)
    if not kit:
        raise UsageError(f"{path}: technology file names no kit")
    if not (pdk_root() / kit).is_dir():
        raise UsageError(f"{path}: kit {kit} is not installed under {pdk_root()}")
    tech.path = path
    return tech
