import shutil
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
    for part in ("cells", "tech"):
        shutil.copytree(ROOT / part, tmp_path / part)
    return tmp_path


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
