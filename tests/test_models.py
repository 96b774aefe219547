import importlib.util
import os
import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from nabix import decks, grid, locked, ngspice
from conftest import CASES, ROOT

# These tests read the views that make builds before pytest: lib/ and cells/ as committed, and
# build/extracted from signoff extract.
LIBRARY = ROOT / "lib" / "nabix_hv_typ.lib"
EXTRACTED = ROOT / "build" / "extracted"
MAPPING = CASES / "mapping"


@pytest.fixture(scope="module")
def typ():
    return parse_liberty(LIBRARY.read_text())


def entry(library, cell, related, name, slew, load, output="Y"):
    pin = library.get_group("cell", cell).get_group("pin", output)
    for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
        if group["related_pin"].value == related:
            for table in group.groups:
                if table.group_name == name:
                    i = list(table.get_array("index_1")[0]).index(slew)
                    j = list(table.get_array("index_2")[0]).index(load)
                    return table.get_array("values")[i][j]
    raise AssertionError(f"{cell} {related} {name}")


# VERILOG DELAYS: THE TYP ENTRY AT 0.1 NS AND THE CELL'S TYPICAL LOAD
@pytest.mark.parametrize("cell, load", [("hv_inv_x1", 0.02), ("hv_buf_x4", 0.2), ("hv_aoi21_x2", 0.04),
                                        ("hv_nand2_x1", 0.02), ("hv_nand3_x1", 0.02), ("hv_nand3_x4", 0.2),
                                        ("hv_oai21_x2", 0.04), ("hv_nor4_x2", 0.04), ("bc_nand3_fcepd", 0.2),
                                        ("bc_nor4_fcepd", 0.2)])
def test_verilog_delays_are_the_typical_entries(typ, cell, load):
    text = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    found = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)
    assert found, cell
    for pin, output, rise, fall in found:
        assert float(rise) == pytest.approx(entry(typ, cell, pin, "cell_rise", 0.1, load, output), abs=5e-5)
        assert float(fall) == pytest.approx(entry(typ, cell, pin, "cell_fall", 0.1, load, output), abs=5e-5)


# ENERGY AGAINST THE CHARGE OF THE LOAD
def test_energy_of_nand3_x4_is_the_load_charge_and_a_little_more(typ):
    # Per cycle the supply delivers C_L VDD^2 to the 0.2 pF load, plus the charge of the cell's own output
    # capacitance (16 drains and their wires, some tens of fF) and the short-circuit current: at most half again.
    load, vdd = 0.2, 2.5
    cycle = entry(typ, "hv_nand3_x4", "A", "rise_power", 0.1, load) + entry(typ, "hv_nand3_x4", "A", "fall_power", 0.1, load)
    cycle += load * vdd ** 2
    assert load * vdd ** 2 <= cycle <= 1.5 * load * vdd ** 2


# THE REPORT'S FIGURES AGAINST THE LIBERTY: reports/datasheets as nabix report wrote them from the sweep
def datasheet_rows(cell):
    rows = {}
    for line in (ROOT / "reports" / "datasheets" / f"{cell}.md").read_text().splitlines():
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(cells) > 1:
            rows.setdefault(cells[0], cells[1:])
    return rows


def test_energy_per_transition_is_the_load_charge_and_the_internal_energy(typ):
    # one fall and one rise draw C_L VDD^2 from VDD plus the Liberty's internal energy of both edges,
    # so a transition draws half of that; a lost factor of VDD or of 2 is far outside 10%
    rows = datasheet_rows("hv_nand3_x4")
    pin, energy = rows["slowest input"][0], float(rows["energy per transition (pJ)"][0])
    load, vdd = 0.2, 2.5
    internal = entry(typ, "hv_nand3_x4", pin, "rise_power", 0.1, load) + entry(typ, "hv_nand3_x4", pin, "fall_power",
                                                                                0.1, load)
    assert energy == pytest.approx((load * vdd ** 2 + internal) / 2, rel=0.1)


@pytest.mark.parametrize("cell", ["bc_nand3_conv", "bc_nand3_qc"])
def test_settled_current_equals_the_liberty_leakage_at_typ(typ, cell):
    # both are operating points at 2.5 V and typ, the Liberty's with Y set to its rail first
    rows = datasheet_rows(cell)
    column = rows["state"].index("settled at typ, 2.5 V (nA)")
    settled = {state: float(values[column]) for state, values in rows.items() if re.fullmatch(r"[01]{3}", state)}
    assert len(settled) == 8
    for group in typ.get_group("cell", cell).get_groups("leakage_power"):
        when = group["when"].value
        state = "".join("0" if f"!{pin}" in when.split("&") else "1" for pin in "ABC")
        assert settled[state] == pytest.approx(float(group["value"]) / 2.5 * 1e-3, rel=0.05), state


# LEAKAGE AGAINST AN OPERATING POINT OF ITS OWN
def test_leakage_of_nand3_x4_matches_a_dc_run(typ, tmp_path):
    netlist = EXTRACTED / "hv_nand3_x4.spice"
    assert netlist.is_file(), "make extract writes build/extracted"
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    deck = (CASES / "lib" / "leakage_nand3.sp").read_text().replace("{models}", models).replace("{netlist}", str(netlist))
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(ngspice.spiceinit())
    output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    line = next(line for line in output.splitlines() if line.startswith("nabix state"))
    values = ngspice.parse_values(line, tmp_path / "run.sp")
    assert values["y"] < 0.01
    cell = typ.get_group("cell", "hv_nand3_x4")
    table = {g["when"].value: g["value"] for g in cell.get_groups("leakage_power")}
    assert table["A&B&C"] == pytest.approx(-values["i"] * 2.5 * 1e12, rel=0.01)


# Sign-off leaves entries of these cells out where its operating point lands on the latch's balance point
# or, for the NOR4 at typ, finds no solution; the static bench holds the same state in a deck of its own,
# with 0.2 pF on Y.
@pytest.mark.parametrize("cell, bench, corner, state, when", [
    ("bc_nand3_fcepd", "nand3_fcepd_static", "slow", "111", "A&B&C"),
    # listed misses: with FBI1's pMOS and FBI2's nMOS at 0.78 um these solves land on the rail, so the Liberty
    # takes them, and the static bench's 2 us hold at 125 C reads 5.7% and 15.6% above them
    pytest.param("bc_aoi21_fcepd", "aoi21_fcepd_static", "slow", "110", "A1&A2&!B",
                 marks=pytest.mark.xfail(strict=True, reason="the solve lands on the rail; the 2 us hold reads 5.7% "
                                                              "above it")),
    ("bc_oai21_fcepd", "oai21_fcepd_static", "slow", "111", "A1&A2&B"),
    pytest.param("bc_nor4_fcepd", "nor4_fcepd_static", "slow", "1000", "A&!B&!C&!D",
                 marks=pytest.mark.xfail(strict=True, reason="the solve lands on the rail; the 2 us hold reads 15.6% "
                                                              "above it")),
    ("bc_nor4_fcepd", "nor4_fcepd_static", "typ", "1101", "A&B&!C&D"),
])
def test_held_leakage_of_fcepd_matches_the_static_bench(tmp_path, cell, bench, corner, state, when):
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), "make extract writes build/extracted"
    corner = locked.corners(ROOT)[corner]
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n{decks.header(corner)}.include {netlist}\n{body}")
    (tmp_path / ".spiceinit").write_text(ngspice.spiceinit())
    output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = re.search(rf"^i{state}\s+=\s+(\S+)", output, re.M)
    assert found, output[-2000:]
    library = parse_liberty((ROOT / "lib" / f"nabix_hv_{corner.name}.lib").read_text())
    table = {g["when"].value: g["value"] for g in library.get_group("cell", cell).get_groups("leakage_power")}
    assert table[when] == pytest.approx(-float(found.group(1)) * corner.vdd * 1e12, rel=0.05)


# Sign-off's arcs check starts every run of bc_nor4_fcepd at typ from an operating point that ngspice does not
# find in the states where C's pMOS is the only one on between B's and D's (x101), so the typ tables of that
# cell are held here instead: one delay of each edge on the extracted netlist, from a run that starts in
# state 0000, against the Liberty at 0.1 ns and 0.2 pF, within sign-off's own 5%.
def test_nor4_fcepd_delays_at_typ_match_a_run_of_their_own(typ, tmp_path):
    spec = importlib.util.spec_from_file_location("logic_units", ROOT / "benches" / "logic_units.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert grid.TYPICAL_SLEW == 0.1
    [found] = bench.run("extracted", "bc_nor4_fcepd", EXTRACTED / "bc_nor4_fcepd.spice", tmp_path, ["A"])
    assert found["side"] == "B=0 C=0 D=0"
    assert entry(typ, "bc_nor4_fcepd", "A", "cell_fall", 0.1, 0.2) * 1e3 == pytest.approx(found["y_fall_ps"], rel=0.05)
    assert entry(typ, "bc_nor4_fcepd", "A", "cell_rise", 0.1, 0.2) * 1e3 == pytest.approx(found["y_rise_ps"], rel=0.05)


# QC's state 010 at slow once depended on where the solve started, and sign-off's solve of state 111 at typ
# ends at Y = 0.14 V, above the stated highest 0, so sign-off leaves that entry out. The supply and the high
# inputs ramp up from 0 V, and the VDD current at the end is the settled one. State 010 at slow is within 3%
# of its 200 us figure after 20 us; state 111 at typ still creeps down at 200 us (44 pA at 2 us, 8.7 pA at
# 200 us), so it is held to 10%.
@pytest.mark.parametrize("corner, state, hold_us, within", [("slow", "010", 50, 0.05), ("typ", "111", 200, 0.10)])
def test_leakage_of_qc_matches_a_long_hold(tmp_path, corner, state, hold_us, within):
    netlist = EXTRACTED / "bc_nand3_qc.spice"
    assert netlist.is_file(), "make extract writes build/extracted"
    found = locked.corners(ROOT)[corner]
    inputs = "".join(f"v{pin} {pin} 0 {'pwl(0 0 100n {vdd})' if bit == '1' else '0'}\n"
                     for pin, bit in zip("abc", state))
    deck = (f"* bc_nand3_qc held in state {state}\n{decks.header(found)}.include {netlist}\n"
            "xdut a b c y vdd vss bc_nand3_qc\nvvdd vdd 0 pwl(0 0 100n {vdd})\nvvss vss 0 0\ncl y 0 10f\n"
            f"{inputs}.control\ntran 10n {hold_us}u uic\n"
            f"meas tran held find i(vvdd) at={hold_us - 0.1:g}u\nmeas tran y find v(y) at={hold_us - 0.1:g}u\n"
            ".endc\n.end\n")
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(ngspice.spiceinit())
    output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    held, y = (re.search(rf"^{name}\s+=\s+(\S+)", output, re.M) for name in ("held", "y"))
    assert held and y, output[-2000:]
    high = state != "111"
    assert (float(y.group(1)) > 1.72) if high else (float(y.group(1)) < 0.07)
    library = parse_liberty((ROOT / "lib" / f"nabix_hv_{corner}.lib").read_text())
    table = {g["when"].value: g["value"] for g in library.get_group("cell", "bc_nand3_qc").get_groups("leakage_power")}
    when = "&".join(("" if bit == "1" else "!") + pin for pin, bit in zip("ABC", state))
    assert table[when] == pytest.approx(-float(held.group(1)) * found.vdd * 1e12, rel=within)


# MAPPING WITH YOSYS AND ABC
def yosys(script, tmp_path):
    path = tmp_path / "run.ys"
    path.write_text(script)
    return subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def proof(gate):
    return f"""read_verilog {MAPPING / 'design.v'}
proc
rename mapping gold
design -stash gold
read_verilog {gate}
read_verilog {' '.join(str(path) for path in sorted(ROOT.glob('cells/hv_*/hv_*.v')))}
hierarchy -check -top mapping
flatten
rename mapping gate
design -copy-from gold -as gold gold
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_status -assert
"""


# 17 cells: tap and fill have no output, and Y of conv and QC has a direction only
@pytest.mark.parametrize("corner", ["typ", "slow", "fast", "typ_3v3", "slow_3v3", "fast_3v3"])
def test_yosys_and_abc_read_the_liberty(corner, tmp_path):
    library = ROOT / "lib" / f"nabix_hv_{corner}.lib"
    result = yosys(f"read_liberty -lib {library}\n", tmp_path)
    assert result.returncode == 0, (tmp_path / "yosys.log").read_text()[-2000:]

    # ABC is called on its own, because Yosys hands it a cached SCL copy of a Liberty that it has converted
    # before, and ABC prints no summary of that
    found = subprocess.run(["yosys-abc", "-c", f"read_lib -w {library}"], cwd=tmp_path, capture_output=True, text=True)
    assert "has 13 cells (4 skipped: 0 seq; 0 tri-state; 4 no func" in found.stdout, found.stdout[-2000:]


def test_hand_mapped_netlist_is_proved_equal(tmp_path):
    result = yosys(proof(MAPPING / "hand_mapped.v"), tmp_path)
    assert result.returncode == 0, (tmp_path / "yosys.log").read_text()[-2000:]


def test_crossed_netlist_is_refused_by_the_proof(tmp_path):
    result = yosys(proof(MAPPING / "crossed_mapped.v"), tmp_path)
    assert result.returncode != 0
    assert "unproven $equiv cells" in (tmp_path / "yosys.log").read_text()


# ABC MAPS ONTO THE HV CELLS: THE INVERTER AND NAND3 DESIGN, AND A TWO-INPUT AND WITH A CONSTANT
@pytest.mark.parametrize("design, top", [("design.v", "mapping"), ("two_input.v", "two_input")])
def test_abc_maps_onto_the_hv_cells(design, top, tmp_path):
    result = yosys(f"read_verilog {MAPPING / design}\nsynth -flatten -top {top}\nabc -liberty {LIBRARY}\n"
                   f"opt_clean\nwrite_verilog -noattr {tmp_path / 'mapped.v'}\n", tmp_path)
    assert result.returncode == 0, (tmp_path / "yosys.log").read_text()[-2000:]
    if top == "mapping":
        assert yosys(proof(tmp_path / "mapped.v"), tmp_path).returncode == 0
