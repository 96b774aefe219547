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
    assert lines["XQ2"].endswith("npn13G2 Nx=4")


def test_every_candidate_keeps_the_budget():
    for widths in sizing.CANDIDATES:
        assert len(widths) == len(sizing.DEVICES)
        assert sum(widths) <= sizing.BUDGET_UM


def test_candidate_past_the_budget_is_refused(monkeypatch):
    monkeypatch.setattr(sizing, "CANDIDATES", [[12.0, 0.31, 1.04, 1.56, 2.25, 2.25, 1.04, 0.52]])
    with pytest.raises(SystemExit, match=r"candidates \[0\] pass the 20 um budget"):
        sizing.main()
