import pytest

from nabix import gen, library
from conftest import ROOT, read, texts

PORTS = {"bc_nand3_fcepd": ["A", "B", "C", "Y", "VDD", "VSS"], "hv_buf_x4": ["A", "X", "VDD", "VSS"],
         "hv_fill": ["VDD", "VSS"], "hv_inv_x1": ["A", "Y", "VDD", "VSS"], "hv_nand2_x1": ["A", "B", "Y", "VDD", "VSS"],
         "hv_nand3_x1": ["A", "B", "C", "Y", "VDD", "VSS"], "hv_nand3_x4": ["A", "B", "C", "Y", "VDD", "VSS"],
         "hv_tap": ["VDD", "VSS"], "hv_tie": ["HI", "LO", "VDD", "VSS"], "hv_aoi21_x2": ["A1", "A2", "B", "Y", "VDD", "VSS"],
         "hv_oai21_x2": ["A1", "A2", "B", "Y", "VDD", "VSS"], "hv_nor4_x2": ["A", "B", "C", "D", "Y", "VDD", "VSS"],
         "bc_nor4_fcepd": ["A", "B", "C", "D", "Y", "VDD", "VSS"]}


@pytest.fixture(scope="module")
def built():
    """The views of the gen stage, which make builds before pytest; a missing or stale one fails the test."""
    for cell in library.resolve("all", ROOT):
        why = gen.stale(cell, ROOT)
        assert why is None, f"{cell}: {why}; make gen builds the current views"
    return ROOT / "build"


# row cells are labelled on Metal1; HBT blocks have signal pins on Metal2 at their lower edge and
# supply stripes on Metal4, and name the inner nets that sign-off probes on Metal3, with no pin
LEVEL = {"bc_nand3_fcepd": {"A": 10, "B": 10, "C": 10, "Y": 10, "VDD": 50, "VSS": 50, "X": 30, "NB2": 30, "F": 30},
         "bc_nor4_fcepd": {"A": 10, "B": 10, "C": 10, "D": 10, "Y": 10, "VDD": 50, "VSS": 50, "X": 30, "NB2": 30,
                           "F": 30}}
NAMED = {"bc_nand3_fcepd": ["X", "NB2", "F"], "bc_nor4_fcepd": ["X", "NB2", "F"]}


def level_of(cell, port):
    return LEVEL.get(cell, {}).get(port, 8)


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_only_port_labels_and_named_nets_are_left(built, tech, cell):
    layout, top = read(built / "gds" / f"{cell}.gds")
    found = texts(layout, top)
    expected = PORTS[cell] + NAMED.get(cell, [])
    assert sorted((name, layer) for layer, name, _ in found) == sorted((p, (level_of(cell, p), 25)) for p in expected)


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_each_label_sits_on_its_pin_and_metal(built, tech, cell):
    import klayout.db as db

    layout, top = read(built / "gds" / f"{cell}.gds")
    for _, name, point in texts(layout, top):
        level = level_of(cell, name)
        pins = db.Region(top.shapes(layout.layer(level, 2)))
        metal = db.Region(top.begin_shapes_rec(layout.layer(level, 0)))
        assert (pins - metal).is_empty()
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if name in NAMED.get(cell, []):
            assert metal.interacting(probe).count() == 1 and pins.interacting(probe).is_empty(), name
            continue
        assert pins.interacting(probe).count() == 1, name
        if level == 8 and name not in ("VDD", "VSS"):
            assert point.x % tech.site_width == 0 and point.y % tech.metal1_pitch == 0, name
        if level > 8:
            assert point.x % tech.site_width == 0 and point.y < tech.metal1_pitch, name


def test_two_gens_give_the_same_bytes(built, tech, tmp_path):
    gen.generate(library.resolve("all", ROOT), tech, root=ROOT, build=tmp_path, log=lambda text: None)
    for cell in PORTS:
        assert (tmp_path / "gds" / f"{cell}.gds").read_bytes() == (built / "gds" / f"{cell}.gds").read_bytes(), cell
        assert (tmp_path / "lef" / f"{cell}.lef").read_text() == (built / "lef" / f"{cell}.lef").read_text(), cell
