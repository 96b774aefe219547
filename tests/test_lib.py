import shutil
from pathlib import Path

import pytest

from nabix import NabixError, UsageError, cellmodel, decks, grid, leakage, lib, locked, ngspice
from conftest import CASES, ROOT

NAND3 = cellmodel.read_cell("hv_nand3_x4", ROOT)


# RESULT LINES OF A DECK
def test_result_line_is_read():
    values = ngspice.parse_values("nabix point 3 da=1.5E-10 qa=-2e-13", Path("d.sp"))
    assert values == {"da": 1.5e-10, "qa": -2e-13}


@pytest.mark.parametrize("line", ["nabix point 3 da= qa=1", "nabix point 3 da=abc", "nabix point 3 da=nan"])
def test_garbled_result_fails_naming_the_deck(line):
    with pytest.raises(NabixError, match="d.sp: measure da"):
        ngspice.parse_values(line, Path("d.sp"))


def test_missing_point_fails():
    lines = ["nabix point 0 da=1", "nabix point 2 da=1"]
    with pytest.raises(NabixError, match="d.sp: no result for point 1 of 3"):
        ngspice.read_points(lines, 3, Path("d.sp"))


def test_missing_state_fails():
    lines = ["nabix state 0 i=-1e-11 y=2.5", "nabix point 1 da=1"]
    with pytest.raises(NabixError, match="d.sp: no result for state 1 of 2"):
        ngspice.read_results(lines, "state", 2, Path("d.sp"))


def test_failed_measure_fails_the_session(tmp_path):
    deck = (CASES / "lib" / "failed_measure.sp").read_text()
    with pytest.raises(NabixError, match=r"failed_measure.sp: ngspice failed .*; see .*failed_measure.log"):
        ngspice.run_deck(deck, tmp_path, "failed_measure")


def test_deck_that_does_not_parse_fails(tmp_path):
    deck = (CASES / "lib" / "no_model.sp").read_text()
    with pytest.raises(NabixError, match="no_model.sp: ngspice failed"):
        ngspice.run_deck(deck, tmp_path, "no_model")


# CELLS, ARCS AND PICKS
def test_arcs_of_a_nand3():
    assert NAND3.function() == "!(A&B&C)"
    assert NAND3.sides("A") == [({"B": 1, "C": 1}, "negative_unate")]
    assert len(NAND3.states()) == 8 and NAND3.drive == "x4"


def test_arcs_of_other_gates():
    nor = cellmodel.Cell("t", [], "nor", ["A", "B"], "Y")
    assert nor.sides("B") == [({"A": 0}, "negative_unate")]
    buffer = cellmodel.Cell("t", [], "buf", ["A"], "X")
    assert buffer.sides("A") == [({}, "positive_unate")] and buffer.function() == "A"


def test_committed_buffer_reads_as_buf_on_the_x4_grid():
    cell = cellmodel.read_cell("hv_buf_x4", ROOT)
    assert (cell.gate, cell.inputs, cell.output, cell.drive) == ("buf", ["A"], "X", "x4")


def test_cell_without_logic_has_no_arcs():
    tap = cellmodel.read_cell("hv_tap", ROOT)
    assert tap.gate == "" and tap.inputs == []


def test_model_with_two_gates_is_refused(tmp_path):
    folder = tmp_path / "cells" / "hv_inv_x1"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "lib" / "two_gates.v", folder / "hv_inv_x1.v")
    with pytest.raises(NabixError, match="hv_inv_x1.v: Y has 2 drivers"):
        cellmodel.read_cell("hv_inv_x1", tmp_path)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_slowest_side_state_is_kept(first, second):
    entries = {}
    for delay in (first, second):
        lib.keep_slowest(entries, ("fall", 0.1, 0.2), {"delay": delay, "slew": delay * 2, "energy": delay * 3})
    assert entries[("fall", 0.1, 0.2)] == {"delay": 0.3, "slew": 0.6, "energy": pytest.approx(0.9)}


@pytest.mark.parametrize("first, second", [((0.004, 0.005), (0.006, 0.004)), ((0.006, 0.004), (0.004, 0.005))])
def test_largest_capacitance_is_kept(first, second):
    capacitances = {}
    lib.keep_largest(capacitances, "A", first)
    lib.keep_largest(capacitances, "A", second)
    assert capacitances["A"] == (0.006, 0.004)


# THE RULE OF THE VERILOG DELAYS
def arc_table(rise_at, fall_at):
    table = {(edge, slew, load): {"delay": 9.0} for edge in ("rise", "fall") for slew in grid.SLEWS
             for load in grid.LOADS["x4"]}
    table[("rise", 0.1, 0.2)]["delay"] = rise_at
    table[("fall", 0.1, 0.2)]["delay"] = fall_at
    return table


def test_specify_delay_is_the_entry_at_typical_slew_and_load():
    result = {"cell": NAND3, "arcs": {"A": {"entries": arc_table(0.4, 0.3)}, "B": {"entries": arc_table(0.3, 0.4)}}}
    assert lib.specify_delays(result) == {("A", "Y"): (0.4, 0.3), ("B", "Y"): (0.3, 0.4)}


def test_specify_delay_without_its_entry_fails():
    table = arc_table(0.4, 0.3)
    del table[("fall", 0.1, 0.2)]
    with pytest.raises(NabixError, match="no table entry at 0.1 ns and 0.2 pF"):
        lib.specify_delays({"cell": NAND3, "arcs": {"A": {"entries": table}}})


# CORNERS AND INPUTS
def test_corners_come_from_the_locked_specification():
    corners = locked.corners(ROOT)
    assert corners["typ"] == locked.Corner("typ", "tt", 2.5, 25.0)
    assert corners["slow"] == locked.Corner("slow", "ss", 2.25, 125.0, "wcs", "wcs", "wcs")
    assert ".lib " in decks.header(corners["slow"]) and "hbt_wcs" in decks.header(corners["slow"])


def test_corner_without_a_supply_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "lib" / "no_vdd.limits.toml", tmp_path / "signoff" / "hvlib.limits.toml")
    with pytest.raises(NabixError, match="corner typ lacks or garbles 'vdd'"):
        locked.corners(tmp_path)


def test_unknown_corner_exits_2(tmp_path):
    with pytest.raises(UsageError, match="unknown corner fast"):
        lib.characterise_all(["hv_inv_x1"], ["fast"], ROOT, tmp_path)


def test_missing_extracted_netlist_names_the_command(tmp_path):
    with pytest.raises(NabixError, match=r"hv_inv_x1.spice: extracted netlist not found \(signoff extract"):
        lib.characterise_all(["hv_inv_x1"], ["typ"], ROOT, tmp_path)


# LEAKAGE
def test_leakage_deck_starts_each_state_from_its_rail():
    deck = decks.leakage_deck(NAND3, locked.corners(ROOT)["typ"], Path("n.spice"), NAND3.states())
    assert ".nodeset v(y)={ynode}" in deck and deck.count("\nop\n") == 8
    blocks = deck.split("reset\nop")
    # state 7 (all inputs high) drives Y low and state 6 drives it high
    assert "alterparam ynode=0\n" in blocks[7].split("destroy all")[-1]
    assert "alterparam ynode=2.5\n" in blocks[6].split("destroy all")[-1]
    assert "alterparam av=2.5" in blocks[7] and "alterparam cv=0" in blocks[6].split("destroy all")[-1]


# LEAKAGE OF A LATCH WHOSE OPERATING POINT HAS NO SOLUTION
def fake_sessions(monkeypatch, solve_error, held):
    def run_deck(text, folder, name, progress=None):
        if name == "leakage":
            raise NabixError(f"{folder / 'leakage.sp'}: ngspice failed ({solve_error})")
        return held
    monkeypatch.setattr(leakage, "run_deck", run_deck)
    monkeypatch.setattr(leakage, "hold_deck", lambda *args: "")


def test_unsolved_operating_point_takes_every_state_from_the_hold(monkeypatch, tmp_path):
    corner = locked.corners(ROOT)["typ"]
    states = NAND3.states()
    held = [f"nabix state {k} i=-{k + 1}e-12 y={corner.vdd if NAND3.value(s) else 0}" for k, s in enumerate(states)]
    fake_sessions(monkeypatch, "Error: Transient op failed, timestep too small", held)
    said = []
    powers, missed = leakage.leakage(NAND3, corner, "n.spice", tmp_path, said.append)
    assert missed == states
    assert [p for _, p in powers] == pytest.approx([(k + 1) * 1e-12 * corner.vdd for k in range(len(states))])
    assert "an operating point has no solution" in said[0]


def test_other_ngspice_failure_of_the_solve_is_not_taken_for_a_latch(monkeypatch, tmp_path):
    fake_sessions(monkeypatch, "Error: unable to open n.spice", [])
    with pytest.raises(NabixError, match="unable to open"):
        leakage.leakage(NAND3, locked.corners(ROOT)["typ"], "n.spice", tmp_path, lambda text: None)
