import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nabix import techfile

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def tech():
    return techfile.load(ROOT / "tech" / "sg13g2_hv.py")


@pytest.fixture
def project(tmp_path):
    """A copy of the sources that a command may write beside."""
    for part in ("cells", "parts", "tech", "signoff"):
        shutil.copytree(ROOT / part, tmp_path / part)
    return tmp_path


def nabix(cwd, *args, path=None, env=None):
    """The command line, as a user in folder CWD runs it; PATH replaces the search path, ENV sets (None: unsets)."""
    changes = env or {}
    env = {key: value for key, value in os.environ.items() if changes.get(key, "") is not None}
    env.update({key: value for key, value in changes.items() if value is not None})
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "nabix", *args], cwd=cwd, capture_output=True, text=True, env=env)


def fake_signoff(folder):
    """A search path whose signoff only echoes its arguments."""
    folder.mkdir()
    shutil.copy(CASES / "fake_signoff", folder / "signoff")
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def texts(layout, cell):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append(((info.layer, info.datatype), shape.text_string, shape.text_pos))
    return found


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()
