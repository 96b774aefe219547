"""The locked corners of the specification."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import NabixError, UsageError, text_of

LIMITS = Path("signoff") / "hvlib.limits.toml"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(root="."):
    """The locked corners of the specification, by name."""
    path = Path(root) / LIMITS
    try:
        data = tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as err:
        raise NabixError(f"{path}: {err}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as err:
            raise NabixError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {err}") from None
    if not found:
        raise NabixError(f"{path}: no corner")
    return found


def chosen_corners(names, root="."):
    """The locked corners NAMES, in order, or a usage error for none or an unknown one."""
    known = corners(root)
    if not names:
        raise UsageError("no corner given")
    unknown = [c for c in names if c not in known]
    if unknown:
        raise UsageError(f"unknown corner {unknown[0]} (known: {', '.join(known)})")
    return [known[c] for c in names]
