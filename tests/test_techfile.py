import re

import pytest

from nabix import NabixError, UsageError, techfile
from conftest import ROOT

SOURCE = (ROOT / "tech" / "sg13g2_hv.py").read_text()


def variant(tmp_path, key, text):
    """A copy of the technology file with the line that sets KEY replaced by TEXT (None drops it)."""
    pattern = re.compile(rf"^{key} = .*$", re.M)
    assert len(pattern.findall(SOURCE)) == 1, key
    path = tmp_path / "tech.py"
    path.write_text(pattern.sub("" if text is None else text.replace("\\", "\\\\"), SOURCE))
    return path


def test_the_project_file_loads():
    tech = techfile.load(ROOT / "tech" / "sg13g2_hv.py")
    assert tech.site_name == "HvSite" and tech.row_height == 5040


@pytest.mark.parametrize("key, text", [("Cnt_a", "Cnt_a = 165 * nm"), ("M1_c", "M1_c = 0 * nm"),
                                       ("drawing_grid", "drawing_grid = 1 * nm")])
def test_values_at_their_limits_are_taken(tmp_path, key, text):
    techfile.load(variant(tmp_path, key, text))


@pytest.mark.parametrize("key, text, says", [
    ("metal1", 'metal1 = (8, "0")', "metal1 = (8, '0') must be a GDS layer"),
    ("metal1", "metal1 = (8, 0, 0)", "metal1 = (8, 0, 0) must be a GDS layer"),
    ("metal1", "metal1 = (8, 65536)", "must be a GDS layer"),
    ("activ", "activ = (1.0, 0)", "activ = (1.0, 0) must be a GDS layer"),
    ("drawing_grid", "drawing_grid = 0 * nm", "drawing_grid = 0 must be a positive"),
    ("Cnt_a", "Cnt_a = 162 * nm", "Cnt_a = 162 must be a positive whole number of nm on the 5 nm drawing grid"),
    ("Cnt_a", "Cnt_a = 160.0 * nm", "Cnt_a = 160.0 must be"),
    ("Cnt_a", "Cnt_a = True", "Cnt_a = True must be"),
    ("M1_c", "M1_c = -5 * nm", "M1_c = -5 must be a whole number of nm, zero or more"),
    ("tap_distance", "tap_distance = 0", "tap_distance = 0 must be a positive"),
    ("db_unit", "db_unit = 1e-6", "db_unit = 1e-06 must be 1e-09"),
    ("site_name", 'site_name = "Hv Site"', "site_name = 'Hv Site' must be a LEF site name"),
    ("row_height", "row_height = row_tracks * metal1_pitch + 5 * nm", "row_height = 5045 must be a whole number of Metal1"),
    ("gate_pitch", "gate_pitch = 3 * 325 * nm", "gate_pitch = 975 must be a whole number of sites"),
    ("tracks", "tracks = {'Metal1': (0, 0, 0, 420)}", "tracks = "),
])
def test_value_out_of_type_or_range_is_refused(tmp_path, key, text, says):
    with pytest.raises(NabixError, match=re.escape(says)) as caught:
        techfile.load(variant(tmp_path, key, text))
    assert str(caught.value).startswith(str(tmp_path / "tech.py"))


def test_missing_key_names_the_key_and_the_file(tmp_path):
    path = variant(tmp_path, "npn_ring_width", None)
    with pytest.raises(NabixError, match=re.escape(f"{path}: no npn_ring_width")):
        techfile.load(path)


def test_syntax_error_names_the_line(tmp_path):
    path = variant(tmp_path, "site_name", "site_name = (")
    with pytest.raises(NabixError, match=re.escape(f"{path}:") + r"\d+: syntax error"):
        techfile.load(path)


def test_another_kit_exits_2(tmp_path):
    with pytest.raises(UsageError, match="kit nokit is not supported; nabix builds cells for ihp-sg13g2 only"):
        techfile.load(variant(tmp_path, "kit", 'kit = "nokit"'))


def test_file_without_a_kit_is_refused(tmp_path):
    with pytest.raises(NabixError, match="no kit"):
        techfile.load(variant(tmp_path, "kit", None))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(NabixError, match="technology file not found"):
        techfile.load(tmp_path / "none.py")
