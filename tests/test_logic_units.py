import importlib.util

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("logic_units", ROOT / "benches" / "logic_units.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def row(unit, pin, x_fall, x_rise):
    return {"unit": unit, "pin": pin, "side": "", "x_fall_ps": x_fall, "x_rise_ps": x_rise, "y_fall_ps": 300.0,
            "y_rise_ps": 200.0}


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


# THE COMMITTED RUN
def test_the_table_is_the_one_the_run_writes():
    source, rows = bench.read_rows(bench.CSV)
    assert (ROOT / "doc" / "logic_units.rst").read_text() == bench.table(rows, source)


def test_the_aoi21_unit_keeps_within_a_seventh_of_the_nand3_unit():
    # the plan's mark for a logic unit sized by the series-stack rule, against the NAND3's worst X edges
    _, rows = bench.read_rows(bench.CSV)
    for figure in ("x_fall_ps", "x_rise_ps"):
        nand3 = bench.worst(rows, "NAND3, as drawn", figure)[figure]
        assert bench.worst(rows, "AOI21, as drawn", figure)[figure] <= 1.15 * nand3, figure


def test_b_next_to_x_is_faster_than_b_at_the_supply_end():
    _, rows = bench.read_rows(bench.CSV)
    drawn = bench.worst(rows, "AOI21, as drawn", "x_fall_ps")["x_fall_ps"]
    other = bench.worst(rows, "AOI21, B's pMOS at the VDD end (not drawn)", "x_fall_ps")["x_fall_ps"]
    assert other > 1.3 * drawn


@pytest.mark.parametrize("case, message", [
    ("no_head.csv", "no source line"),
    ("swapped_columns.csv", "columns are"),
    ("bad_number.csv", ":3: a figure is not a number"),
    ("no_rows.csv", "no rows"),
])
def test_a_garbled_run_file_fails(case, message):
    with pytest.raises(SystemExit, match=message):
        bench.read_rows(CASES / "logic_units" / case)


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
