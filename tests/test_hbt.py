from types import SimpleNamespace

import klayout.db as db
import pytest

from nabix import NabixError, hbt


@pytest.mark.parametrize("nx", [1, 10])
def test_nx_at_the_limits_is_taken(nx):
    hbt.check_devices({"Q1": nx})


@pytest.mark.parametrize("nx", [0, 11, 2.5, 2.0, "4", True])
def test_nx_outside_the_range_is_refused(nx):
    with pytest.raises(NabixError, match="must be a whole number from 1 to 10"):
        hbt.check_devices({"Q1": 2, "Q2": nx})


def test_missing_pcell_library_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NabixError, match="PCell library SG13_dev"):
        hbt.pcell_path()


def test_pcell_run_without_the_library_fails(tmp_path):
    with pytest.raises(NabixError, match="npn13G2 PCell failed .*PCell library SG13_dev of technology sg13g2 is not loaded"):
        hbt.make_npn({"Q1": 2}, tmp_path / "npn.gds", klayout_path=tmp_path)


def test_pcell_run_that_fails_silently_says_so(monkeypatch, tmp_path):
    import shutil

    from conftest import CASES

    (tmp_path / "bin").mkdir()
    shutil.copy(CASES / "silent_klayout", tmp_path / "bin" / "klayout")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(NabixError, match=r"npn13G2 PCell failed \(exit 1, it printed nothing\); see .*npn.log"):
        hbt.make_npn({"Q1": 2}, tmp_path / "npn.gds")


def test_pcell_gives_one_cell_per_emitter_count(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(hbt.make_npn({"Q1": 2, "Q2": 4, "Q3": 2}, tmp_path / "npn.gds")))
    assert sorted(c.name for c in layout.each_cell()) == ["npn13G2_nx2", "npn13G2_nx4"]
    widths = {c.name: c.bbox().width() for c in layout.each_cell()}
    assert widths["npn13G2_nx4"] - widths["npn13G2_nx2"] == 2 * 1850


def test_crooked_wire_is_refused(tech):
    import klayout.db as db

    layout = db.Layout()
    wiring = hbt.Wiring(layout, layout.create_cell("t"), tech)
    with pytest.raises(NabixError, match="not straight"):
        wiring.wire(2, (0, 0), (100, 100))


def test_each_pcell_run_has_its_own_temporary_folder(monkeypatch, tmp_path):
    import subprocess

    seen = {}

    def record(command, stdout, stderr, text, env):
        seen["tmp"] = env["TMPDIR"]
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(subprocess, "run", record)
    with pytest.raises(NabixError):
        hbt.make_npn({"Q1": 2}, tmp_path / "one" / "npn.gds")
    assert seen["tmp"] == str(tmp_path / "one" / "pcell-tmp")


# METAL2 ISLANDS UNDER M2.D IN A BLOCK'S TOP CELL
def block_with(tech, *boxes, below=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for box in boxes:
        top.shapes(layout.layer(*tech.metal2)).insert(box)
    if below:
        device = layout.create_cell("device")
        device.shapes(layout.layer(*tech.metal2)).insert(below)
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    block = SimpleNamespace(layout=layout, top=top, tech=tech, w=hbt.Wiring(layout, top, tech))
    hbt.Block.mend_metal2(block)
    region = db.Region(top.begin_shapes_rec(layout.layer(*tech.metal2)))
    region.merge()
    return sorted(region.each(), key=lambda p: p.bbox().left)


def test_a_via_pad_alone_is_stretched_along_its_column(tech):
    [island] = block_with(tech, db.Box(0, 1000, 200, 1290))
    assert island.area() >= tech.Mn_d
    assert island.bbox().width() == 200 and island.bbox().center().y == 1145


def test_an_island_at_the_area_limit_is_left(tech):
    [island] = block_with(tech, db.Box(0, 0, 200, 720))
    assert island.bbox() == db.Box(0, 0, 200, 720)


def test_a_pad_on_a_device_emitter_is_left(tech):
    [island] = block_with(tech, db.Box(0, 0, 200, 290), below=db.Box(-1000, 0, 1000, 290))
    assert island.bbox() == db.Box(-1000, 0, 1000, 290)
