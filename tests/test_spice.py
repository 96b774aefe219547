import pytest

from nabix import NabixError, spice
from conftest import CASES, ROOT


@pytest.mark.parametrize("text, value", [("0.2p", 0.2e-12), ("1.5u", 1.5e-6), ("450n", 450e-9), ("2", 2.0),
                                         ("1meg", 1e6), ("3.3V", 3.3), ("1e-3", 1e-3)])
def test_number_suffixes(text, value):
    assert spice.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p2", "1..5u", "wide"])
def test_number_garbled(text):
    with pytest.raises(ValueError):
        spice.number(text)


def test_reads_the_inverter():
    subckt = spice.read_subckt(ROOT / "cells/hv_inv_x1/layout.sp", "hv_inv_x1", ("nmos", "pmos"))
    assert subckt.ports == ["A", "Y", "VDD", "VSS"]
    assert [d.model for d in subckt.devices] == ["pmos", "nmos"]
    assert subckt.devices[0].params["w"] == pytest.approx(1.5e-6)


def test_garbled_netlist_fails():
    with pytest.raises(NabixError, match="garbled/layout.sp"):
        spice.read_subckt(CASES / "garbled/layout.sp", "hv_inv_x1", ("nmos", "pmos"))


def test_kit_model_name_is_refused(tmp_path):
    path = tmp_path / "layout.sp"
    path.write_text(".subckt c A Y VDD VSS\nM1 Y A VSS VSS sg13_hv_nmos W=1u L=0.45u\n.ends\n")
    with pytest.raises(NabixError, match="not one of nmos, pmos"):
        spice.read_subckt(path, "c", ("nmos", "pmos"))


def test_missing_subckt_and_missing_ends(tmp_path):
    path = tmp_path / "layout.sp"
    path.write_text(".subckt other A Y VDD VSS\nM1 Y A VSS VSS nmos W=1u L=0.45u\n.ends\n")
    with pytest.raises(NabixError, match="no .subckt c"):
        spice.read_subckt(path, "c", ("nmos", "pmos"))
    path.write_text(".subckt c A Y VDD VSS\nM1 Y A VSS VSS nmos W=1u L=0.45u\n")
    with pytest.raises(NabixError, match="has no .ends"):
        spice.read_subckt(path, "c", ("nmos", "pmos"))


def test_missing_file(tmp_path):
    with pytest.raises(NabixError, match="layout netlist not found"):
        spice.read_subckt(tmp_path / "layout.sp", "c", ("nmos", "pmos"))
