import importlib.util

import pytest

from conftest import CASES, ROOT
from nabix import spice

SPEC = importlib.util.spec_from_file_location("logic_units", ROOT / "benches" / "logic_units.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def row(unit, pin, x_fall, x_rise, input_ff=20.0):
    return {"unit": unit, "pin": pin, "side": "", "x_fall_ps": x_fall, "x_rise_ps": x_rise, "y_fall_ps": 300.0,
            "y_rise_ps": 200.0, "input_ff": input_ff}


def flat(cell):
    return spice.flatten(ROOT / "cells" / cell / "schematic.cdl", ROOT / "parts")


# THE WORST EDGE OF A UNIT
@pytest.mark.parametrize("order", [1, -1])
def test_the_slower_edge_is_the_worst_in_either_order(order):
    rows = [row("AOI21", "A1", 101.0, 140.0), row("AOI21", "B", 109.0, 131.0)][::order]
    assert bench.worst(rows, "AOI21", "x_fall_ps")["pin"] == "B"
    assert bench.worst(rows, "AOI21", "x_rise_ps")["pin"] == "A1"


def test_rows_of_another_unit_are_not_taken():
    rows = [row("NAND3", "C", 500.0, 500.0), row("AOI21", "A1", 101.0, 140.0)]
    assert bench.worst(rows, "AOI21", "x_fall_ps")["x_fall_ps"] == 101.0


def test_a_unit_without_rows_fails():
    with pytest.raises(SystemExit, match="no rows of NOR4"):
        bench.worst([row("AOI21", "A1", 101.0, 140.0)], "NOR4", "x_fall_ps")


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_input_capacitance_is_picked_in_either_order(order):
    rows = [row("NOR4", "A", 125.0, 279.0, 30.98), row("NOR4", "D", 76.0, 101.0, 31.76)][::order]
    assert bench.worst(rows, "NOR4", "input_ff")["pin"] == "D"


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_edge_of_one_pin_leaves_the_other_pins_out(order):
    rows = [row("OAI21", "A2", 113.0, 172.0), row("OAI21", "B", 68.0, 109.0), row("OAI21", "B", 99.0, 110.0)][::order]
    assert bench.worst(rows, "OAI21", "x_fall_ps", "B")["x_fall_ps"] == 99.0


def test_a_pin_without_rows_fails():
    with pytest.raises(SystemExit, match="no rows of OAI21, pin C"):
        bench.worst([row("OAI21", "B", 68.0, 109.0)], "OAI21", "x_fall_ps", "C")


# EDITS OF THE FLAT SCHEMATIC
def test_b_at_the_vss_end_puts_a1_and_a2_next_to_x():
    text = bench.b_at_ground(flat("bc_oai21_fcepd"))
    assert "\nMNB N B VSS VSS " in text and "\nMNA1 X A1 N VSS " in text and "\nMNA2 X A2 N VSS " in text
    assert "\nMNB X " not in text


@pytest.mark.parametrize("finger, width", [(0.75, "0.75u"), (3.0, "3u")])
def test_every_pmos_finger_of_nor4_takes_the_new_width(finger, width):
    text = bench.nor4_pmos(flat("bc_nor4_fcepd"), finger)
    chains = [line for line in text.splitlines() if line[:2] == "MP" and line[2:3] in "ABCD"]
    assert len(chains) == 32 and all(f" w={width} " in line for line in chains)
    assert "MP3 N3 X VDD VDD sg13_hv_pmos m=1 w=1.5u " in text


def test_nor4_nmos_at_1_um_is_one_finger_each():
    text = bench.nor4_nmos(flat("bc_nor4_fcepd"), 1.0)
    assert sum(f"\nMN{pin} X {pin} VSS VSS sg13_hv_nmos m=1 w=1u l=450.00n ng=1\n" in text for pin in "ABCD") == 4


@pytest.mark.parametrize("edit, cell, line", [
    (bench.b_at_ground, "bc_oai21_fcepd", "MNB "),
    (bench.b_at_supply, "bc_aoi21_fcepd", "MP1C "),
    (lambda text: bench.nor4_pmos(text, 0.75), "bc_nor4_fcepd", "MPDH "),
    (lambda text: bench.nor4_nmos(text, 1.0), "bc_nor4_fcepd", "MND "),
])
def test_an_edit_of_a_schematic_without_its_device_fails(edit, cell, line):
    text = "\n".join(x for x in flat(cell).splitlines() if not x.startswith(line))
    with pytest.raises(SystemExit, match=f"in {cell}'s schematic, not"):
        edit(text)


def test_an_edit_of_one_device_too_many_fails():
    text = flat("bc_nor4_fcepd").replace(".ENDS", "MPAI P1I A VDD VDD sg13_hv_pmos m=1 w=1.5u l=450.00n ng=1\n.ENDS")
    with pytest.raises(SystemExit, match="found 33 times in bc_nor4_fcepd's schematic, not 32"):
        bench.nor4_pmos(text, 0.75)


# THE COMMITTED RUN
def test_the_table_is_the_one_the_run_writes():
    source, rows = bench.read_rows(bench.CSV)
    assert (ROOT / "doc" / "logic_units.rst").read_text() == bench.table(rows, source)


@pytest.mark.parametrize("unit", ["AOI21, as drawn", "OAI21, as drawn"])
def test_the_unit_keeps_within_a_seventh_of_the_nand3_unit(unit):
    # the plan's mark for a logic unit sized by the series-stack rule, against the NAND3's worst X edges
    _, rows = bench.read_rows(bench.CSV)
    for figure in ("x_fall_ps", "x_rise_ps"):
        nand3 = bench.worst(rows, "NAND3, as drawn", figure)[figure]
        assert bench.worst(rows, unit, figure)[figure] <= 1.15 * nand3, figure


def test_b_next_to_x_is_faster_than_b_at_the_supply_end():
    _, rows = bench.read_rows(bench.CSV)
    drawn = bench.worst(rows, "AOI21, as drawn", "x_fall_ps")["x_fall_ps"]
    other = bench.worst(rows, "AOI21, B's pMOS at the VDD end (not drawn)", "x_fall_ps")["x_fall_ps"]
    assert other > 1.3 * drawn


def test_b_next_to_x_is_faster_than_b_at_the_vss_end():
    _, rows = bench.read_rows(bench.CSV)
    drawn = bench.worst(rows, "OAI21, as drawn", "x_fall_ps", "B")["x_fall_ps"]
    other = bench.worst(rows, "OAI21, B's nMOS at the VSS end (not drawn)", "x_fall_ps", "B")["x_fall_ps"]
    assert other > drawn


# A LISTED MISS: with 3 um of nMOS per input, X falls through B in 129 ps against the NAND3 unit's 104 ps,
# because B's nMOS also empties the inner nodes of the chains whose C and D pMOS are still on
@pytest.mark.xfail(strict=True, reason="NOR4's X fall with 3 um of nMOS is 24% above the NAND3 unit's")
def test_the_nor4_unit_falls_within_a_seventh_of_the_nand3_unit():
    _, rows = bench.read_rows(bench.CSV)
    nand3 = bench.worst(rows, "NAND3, as drawn", "x_fall_ps")["x_fall_ps"]
    assert bench.worst(rows, "NOR4, as drawn", "x_fall_ps")["x_fall_ps"] <= 1.15 * nand3


def test_nor4_rises_faster_with_wider_pmos():
    _, rows = bench.read_rows(bench.CSV)
    rises = [bench.worst(rows, unit, "x_rise_ps")["x_rise_ps"] for unit in (
        "NOR4, 6 um of pMOS per input (not drawn)", "NOR4, as drawn", "NOR4, 24 um of pMOS per input (not drawn)")]
    assert rises[0] > rises[1] > rises[2]


def test_nor4_falls_slower_with_1_um_of_nmos():
    _, rows = bench.read_rows(bench.CSV)
    drawn = bench.worst(rows, "NOR4, as drawn", "x_fall_ps")["x_fall_ps"]
    assert bench.worst(rows, "NOR4, 1 um of nMOS per input (not drawn)", "x_fall_ps")["x_fall_ps"] > drawn


def test_the_nand3_input_capacitance_matches_gate_area_times_cox():
    # Hand calculation: each NAND3 input drives 3 um of nMOS and 3 um of pMOS at L = 0.45 um. Cox comes from
    # the oxide thickness of the kit's HV MOS model cards at typ (7.4256 nm nMOS, 6.945 nm pMOS, relative
    # permittivity 3.9), which gives 4.65 and 4.97 fF/um2 and 13.0 fF in all. Overlap and Miller charge add
    # to it and the depletion region below threshold takes from it, so a quarter is allowed, well inside 2x.
    epsilon = 3.9 * 8.854e-12
    area = 3.0 * 0.45
    hand = area * epsilon / 7.4256e-9 * 1e3 + area * epsilon / 6.945e-9 * 1e3
    _, rows = bench.read_rows(bench.CSV)
    assert hand == pytest.approx(13.0, abs=0.05)
    assert bench.worst(rows, "NAND3, as drawn", "input_ff")["input_ff"] == pytest.approx(hand, rel=0.25)


@pytest.mark.parametrize("case, message", [
    ("no_head.csv", "no source line"),
    ("swapped_columns.csv", "columns are"),
    ("no_input_column.csv", "columns are"),
    ("bad_number.csv", ":3: a figure is not a number"),
    ("short_row.csv", ":3: a figure is not a number"),
    ("zero_capacitance.csv", ":3: a figure is not above zero"),
    ("no_rows.csv", "no rows"),
])
def test_a_garbled_run_file_fails(case, message):
    with pytest.raises(SystemExit, match=message):
        bench.read_rows(CASES / "logic_units" / case)


def test_the_least_input_capacitance_above_zero_is_read():
    _, rows = bench.read_rows(CASES / "logic_units" / "least_capacitance.csv")
    assert rows[0]["input_ff"] == 0.001


def test_a_missing_run_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        bench.read_rows(tmp_path / "logic_units.csv")


# A SECOND SIMULATION: THE EXTRACTED GATE ON THE SAME BENCH
def test_the_extracted_aoi21_edges_of_x_match_the_schematic_run(tmp_path):
    # The extraction adds wiring capacitance, so X is a little slower there. A quarter is well inside a
    # factor of 2, and below the 1.5x between the A2 edges, so a swapped rise and fall fails too.
    _, rows = bench.read_rows(bench.CSV)
    schematic = next(r for r in rows if r["unit"] == "AOI21, as drawn" and r["pin"] == "A2")
    assert schematic["x_rise_ps"] > 1.3 * schematic["x_fall_ps"]
    extracted = bench.run("extracted", "bc_aoi21_fcepd", ROOT / "build" / "extracted" / "bc_aoi21_fcepd.spice",
                          tmp_path, ["A2"])
    assert len(extracted) == 1 and extracted[0]["side"] == schematic["side"]
    for figure in ("x_fall_ps", "x_rise_ps"):
        assert extracted[0][figure] == pytest.approx(schematic[figure], rel=0.25), figure


@pytest.mark.parametrize("unit, cell, pin, unequal", [
    ("OAI21, as drawn", "bc_oai21_fcepd", "A2", [("x_rise_ps", "x_fall_ps"), ("y_fall_ps", "y_rise_ps")]),
    ("NOR4, as drawn", "bc_nor4_fcepd", "A", [("x_rise_ps", "x_fall_ps")]),
])
def test_the_extracted_edges_match_the_schematic_run(tmp_path, unit, cell, pin, unequal):
    # The AOI21's bounds: a quarter for the wiring, and a slow edge at least 1.3 times the fast one, so a swapped
    # rise and fall fails too. OAI21's Y edges differ by that much as well, so they are compared there alone.
    _, rows = bench.read_rows(bench.CSV)
    schematic = next(r for r in rows if r["unit"] == unit and r["pin"] == pin)
    for slow, fast in unequal:
        assert schematic[slow] > 1.3 * schematic[fast], slow
    extracted = bench.run("extracted", cell, ROOT / "build" / "extracted" / f"{cell}.spice", tmp_path, [pin])
    assert len(extracted) == 1 and extracted[0]["side"] == schematic["side"]
    for figure in sorted({name for pair in unequal for name in pair}):
        assert extracted[0][figure] == pytest.approx(schematic[figure], rel=0.25), figure
