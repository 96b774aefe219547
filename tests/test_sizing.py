import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("sizing", ROOT / "benches" / "nand3_fcepd_sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)


def test_candidate_widths_and_fingers_reach_the_netlist(tmp_path):
    sizes = dict(zip(sizing.DEVICES, [12.0, 0.31, 0.52, 1.56, 1.5, 1.5, 1.04, 0.52]))
    lines = {line.split()[0]: line for line in sizing.netlist(sizes, tmp_path).read_text().splitlines()
             if line.startswith("X")}
    assert "w=12u" in lines["XMF2P"] and "ng=8" in lines["XMF2P"]
    assert "w=1.56u" in lines["XMF1N"] and "ng=2" in lines["XMF1N"]
    assert "w=1.5u" in lines["XMP2"] and "ng=1" in lines["XMP2"]
    assert "w=0.31u" in lines["XMF2N"] and "ng=1" in lines["XMF2N"]
    # devices that the rivals share keep their sizes
    assert "w=3u" in lines["XMP1A"] and "ng=2" in lines["XMP1A"]
    assert lines["XQ2"].endswith("npn13G2 Nx=2")


def test_every_candidate_keeps_the_budget():
    for widths in sizing.CANDIDATES:
        assert len(widths) == len(sizing.DEVICES)
        assert sum(widths) <= sizing.BUDGET_UM


def test_candidate_past_the_budget_is_refused(monkeypatch):
    monkeypatch.setattr(sizing, "CANDIDATES", [[12.0, 0.31, 1.04, 1.56, 2.25, 2.25, 1.04, 0.52]])
    with pytest.raises(SystemExit, match=r"candidates \[0\] pass the 20 um budget"):
        sizing.main()


# SIZING OF THE RIVALS JUDGED AT OWN SWING
SWING_SPEC = importlib.util.spec_from_file_location("swing_sizing", ROOT / "benches" / "nand3_swing_sizing.py")
swing_sizing = importlib.util.module_from_spec(SWING_SPEC)
SWING_SPEC.loader.exec_module(swing_sizing)


def test_stack_devices_of_conv_take_an_odd_finger_count(tmp_path):
    sizes = dict(zip(swing_sizing.CELLS["bc_nand3_conv"]["devices"], [6.0, 4.5, 1.5, 0.31]))
    lines = {line.split()[0]: line for line in swing_sizing.netlist("bc_nand3_conv", sizes, tmp_path).read_text()
             .splitlines() if line.startswith("X")}
    assert "w=6u" in lines["XMD1A"] and "ng=5" in lines["XMD1A"]          # 4 fingers would do, 5 keep the strip
    assert "w=4.5u" in lines["XMD1B"] and "ng=3" in lines["XMD1B"]
    assert "w=1.5u" in lines["XMD1C"] and "ng=1" in lines["XMD1C"]
    assert "w=0.31u" in lines["XMN2"] and "ng=1" in lines["XMN2"]
    assert "w=3u" in lines["XMP1A"] and lines["XQ2"].endswith("npn13G2 Nx=2")


def test_mp2_of_qc_takes_equal_fingers_of_at_most_1_5_um(tmp_path):
    sizes = dict(zip(swing_sizing.CELLS["bc_nand3_qc"]["devices"], [19.5, 0.31]))
    lines = {line.split()[0]: line for line in swing_sizing.netlist("bc_nand3_qc", sizes, tmp_path).read_text()
             .splitlines() if line.startswith("X")}
    assert "w=19.5u" in lines["XMP2"] and "ng=13" in lines["XMP2"]


@pytest.mark.parametrize("cell", ["bc_nand3_conv", "bc_nand3_qc"])
def test_every_swing_candidate_keeps_the_budget_and_the_grid(cell):
    devices = swing_sizing.CELLS[cell]["devices"]
    for widths in swing_sizing.CELLS[cell]["candidates"]:
        assert len(widths) == len(devices) and sum(widths) <= swing_sizing.BUDGET_UM
        for device, width in zip(devices, widths):
            assert round(width * 1000) % (swing_sizing.fingers(cell, device, width) * swing_sizing.GRID_NM) == 0


@pytest.mark.parametrize("widths, message", [
    ([19.5, 0.52], r"candidates \[0\] pass the 20 um budget"),             # 20.02 um, just past
    ([19.48, 0.52], r"candidates \[0\] have fingers off the 5 nm grid"),   # 13 fingers of 1.4985 um
])
def test_swing_candidate_past_a_limit_is_refused(monkeypatch, widths, message):
    monkeypatch.setitem(swing_sizing.CELLS["bc_nand3_qc"], "candidates", [widths])
    monkeypatch.setattr(swing_sizing.sys, "argv", ["nand3_swing_sizing.py", "bc_nand3_qc"])
    with pytest.raises(SystemExit, match=message):
        swing_sizing.main()


def test_unknown_cell_is_a_usage_error(monkeypatch):
    monkeypatch.setattr(swing_sizing.sys, "argv", ["nand3_swing_sizing.py", "bc_nand3_unknown"])
    with pytest.raises(SystemExit, match="usage: nand3_swing_sizing.py"):
        swing_sizing.main()
