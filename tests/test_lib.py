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
    with pytest.raises(UsageError, match=r"unknown corner typical \(known: typ, slow, fast, typ_3v3, slow_3v3, fast_3v3\)"):
        lib.characterise_all(["hv_inv_x1"], ["typical"], ROOT, tmp_path)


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
    def run_deck(text, folder, name, progress=None, log=None):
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


# WINDOWS FROM THE ESTIMATE
def test_settling_is_the_later_edge_after_its_own_input_edge():
    point = decks.Point("A", {"B": 1, "C": 1}, "negative_unate", 0.5, 1.0, 10.0)
    t1, t2, _ = decks.timeline(point)
    assert lib.settling(point, {"sa": (t1 + 3.0) * 1e-9, "sb": (t2 + 4.0) * 1e-9}) == pytest.approx(4.0e-9)
    assert lib.settling(point, {"sa": (t1 + 5.0) * 1e-9, "sb": (t2 + 4.0) * 1e-9}) == pytest.approx(5.0e-9)


def test_window_grows_with_the_load_between_its_two_estimates():
    loads = grid.LOADS["x4"]
    assert lib.window_at(loads[0], 2.0, 6.0, loads) == pytest.approx(1.5 * 2.0 + 1.0)
    assert lib.window_at(loads[-1], 2.0, 6.0, loads) == pytest.approx(1.5 * 6.0 + 1.0)
    # 0.5 pF lies 49/99 of the way from 0.01 to 1 pF
    assert lib.window_at(0.5, 2.0, 6.0, loads) == pytest.approx(1.5 * (2.0 + 4.0 * 49 / 99) + 1.0)


def test_a_settling_that_falls_with_the_load_holds_at_the_smallest_loads():
    loads = grid.LOADS["x4"]
    assert lib.window_at(loads[-1], 6.0, 2.0, loads) == pytest.approx(1.5 * 6.0 + 1.0)


def fake_estimate(monkeypatch, settle_ns, fail_first=False):
    """The estimate deck answered with each point settling SETTLE_NS(point) after its input edge."""
    calls = []

    def session(tally, text, folder, name, progress=None, log=None, partial=False):
        calls.append(text)
        if fail_first and len(calls) == 1:
            raise NabixError(f"{folder / 'estimate.sp'}: ngspice failed (meas tran sa when v(y)=0.025 failed!)")
        points = [line for line in text.splitlines() if line.startswith("alterparam cl=")]
        starts = [float(line.split("=")[1].rstrip("n")) for line in text.splitlines() if line.startswith("alterparam t2=")]
        lines = []
        for k, (load, t2) in enumerate(zip(points, starts)):
            settle = settle_ns(float(load.split("=")[1].rstrip("p")))
            lines.append(f"nabix point {k} sa={(decks.LEAD_NS + settle) * 1e-9} sb={(t2 + settle) * 1e-9} da=1")
        return lines

    monkeypatch.setattr(lib, "session", session)
    return calls


def test_windows_by_load_come_from_two_estimate_points_an_arc(monkeypatch, tmp_path):
    calls = fake_estimate(monkeypatch, lambda load: 2.0 + 4.0 * load)
    said = []
    settings = decks.Settings(windows="load", estimate_ns=40.0)
    windows, reused = lib.estimate(NAND3, locked.corners(ROOT)["typ"], "n.spice", tmp_path, said.append, settings,
                                   lib.new_tally())
    assert len(calls) == 1 and calls[0].count("\ntran ") == 3 * 2
    assert sorted(reused) == [(k, 0.5, load) for k in range(3) for load in (0.01, 1.0)]
    assert windows[(1, 0.02, 1.0)] == pytest.approx(1.5 * 6.0 + 1.0)
    assert windows[(2, 0.5, 0.01)] == pytest.approx(1.5 * 2.04 + 1.0)
    assert "windows 4.1 to 10.0 ns per edge" in said[0]


def test_one_window_for_the_cell_from_its_slowest_arc(monkeypatch, tmp_path):
    fake_estimate(monkeypatch, lambda load: 7.0)
    windows, reused = lib.estimate(NAND3, locked.corners(ROOT)["typ"], "n.spice", tmp_path, lambda text: None,
                                   decks.Settings(), lib.new_tally())
    assert reused == {} and len(windows) == 75
    assert list(windows.values()) == pytest.approx([1.5 * 7.0 + 1.0] * 75)


def test_an_estimate_that_stops_runs_again_with_the_long_window(monkeypatch, tmp_path):
    calls = fake_estimate(monkeypatch, lambda load: 2.0, fail_first=True)
    said = []
    settings = decks.Settings(windows="load", estimate_ns=40.0)
    lib.estimate(NAND3, locked.corners(ROOT)["typ"], "n.spice", tmp_path, said.append, settings, lib.new_tally())
    assert len(calls) == 2 and "alterparam t2=" in calls[1]
    assert "runs again with 400 ns" in said[0]


def test_an_estimate_with_no_longer_window_to_try_fails(monkeypatch, tmp_path):
    fake_estimate(monkeypatch, lambda load: 2.0, fail_first=True)
    with pytest.raises(NabixError, match="failed!"):
        lib.estimate(NAND3, locked.corners(ROOT)["typ"], "n.spice", tmp_path, lambda text: None, decks.Settings(),
                     lib.new_tally())


# NO POINT RUN TWICE, AND THE LONGEST SESSIONS FIRST
def started(monkeypatch, tmp_path, settings):
    tmp_path.mkdir(parents=True, exist_ok=True)
    netlist = tmp_path / "n.spice"
    netlist.write_text("* stand-in\n")
    fake_estimate(monkeypatch, lambda load: 2.0)
    monkeypatch.setattr(lib, "leakage", lambda *args, **kwargs: ([], []))
    return lib.Characterisation(NAND3, locked.corners(ROOT)["typ"], netlist, tmp_path, lambda text: None, None,
                                settings).start()


def test_estimate_points_stand_as_table_entries_and_are_not_run_again(monkeypatch, tmp_path):
    job = started(monkeypatch, tmp_path, decks.Settings(windows="load", estimate_ns=40.0))
    assert len(job.points) == 3 * 25 and len(job.to_run) == 3 * 23 and len(set(job.to_run)) == len(job.to_run)
    assert sorted(set(range(75)) - set(job.to_run)) == sorted(job.values)
    assert {(job.points[k].slew, job.points[k].load) for k in job.values} == {(0.5, 0.01), (0.5, 1.0)}


def test_with_one_window_for_the_cell_every_point_runs(monkeypatch, tmp_path):
    job = started(monkeypatch, tmp_path, decks.Settings())
    assert job.to_run == list(range(75)) and job.values == {}


@pytest.mark.parametrize("order", [1, -1])
def test_the_longest_session_runs_first_in_either_order(monkeypatch, tmp_path, order):
    slow = started(monkeypatch, tmp_path / "slow", decks.Settings())
    quick = started(monkeypatch, tmp_path / "quick", decks.Settings())
    few = started(monkeypatch, tmp_path / "few", decks.Settings())
    slow.tally.update(seconds=30.0, transient=3)
    quick.tally.update(seconds=3.0, transient=3)
    few.tally.update(seconds=30.0, transient=3)
    few.to_run = few.to_run[:5]
    done = started(monkeypatch, tmp_path / "done", decks.Settings())
    done.to_run = []
    # 75 points at 10 s, 5 at 10 s and 75 at 1 s a transient; a cell whose points all came with the estimate has none
    assert lib.longest_first([slow, quick, done, few][::order]) == [slow, quick, few]


def test_runs_are_counted_over_every_cell_and_corner():
    results = {"typ": [{"runs": {"transient": 75, "op": 8, "sessions": 5, "seconds": 20.0}}],
               "slow": [{"runs": {"transient": 3, "op": 8, "sessions": 2, "seconds": 1.5}}, {}]}
    assert lib.count_runs(results) == {"transient": 78, "op": 16, "sessions": 7, "seconds": 21.5, "retried": 0}


# THE STUDY'S OTHER WAYS OF RUNNING A POINT
POINT = decks.Point("A", {"B": 1, "C": 1}, "negative_unate", 0.1, 0.2, 5.0)


def test_altered_sources_take_the_corners_of_the_parameterised_ramp():
    corner = locked.corners(ROOT)["typ"]
    t1, t2, end = decks.timeline(POINT)
    ramp = decks.ramp_ns(0.1)
    altered = decks.stimulus_lines(corner, POINT, alter=True)
    assert "reset" not in altered and altered[-1] == decks.stimulus_lines(corner, POINT)[-1]
    pwl = {line.split()[1]: [float(x) for x in line.split("[")[-1].rstrip(" ]").split()] for line in altered[:-2]}
    times = [0.0, t1, t1 + ramp, t2, t2 + ramp]
    assert pwl["@va[pwl]"][0::2] == pytest.approx([t * 1e-9 for t in times], rel=1e-6)
    assert pwl["@va[pwl]"][1::2] == [0, 0, 2.5, 2.5, 0] and pwl["@vb[pwl]"][1::2] == [2.5] * 5
    assert altered[-2] == "alter cl = 2e-13"


def test_charges_on_nodes_integrate_the_supply_and_each_input_from_zero():
    text = decks.circuit(NAND3, locked.corners(ROOT)["typ"], Path("n.spice"), charges=True)
    assert "bnabix_qvdd 0 nabix_qvdd i=-i(vvdd)" in text and "bnabix_qa 0 nabix_qa i=i(va)" in text
    assert ".ic v(nabix_qvdd)=0 v(nabix_qa)=0 v(nabix_qb)=0 v(nabix_qc)=0" in text
    assert "nabix_q" not in decks.circuit(NAND3, locked.corners(ROOT)["typ"], Path("n.spice"))


def test_charges_on_nodes_keep_the_sign_of_the_integrals():
    lines = decks.point_lines(NAND3, locked.corners(ROOT)["typ"], POINT, 0, charges=True)
    # the supply's node integrates -i(vvdd), so its rise is the negative of integ i(vvdd); the input's is i(va)
    assert "let qa = -1e-12 * (qa1 - qa0)" in lines and "let cb = 1e-12 * (cb1 - cb0)" in lines
    assert not any("integ" in line for line in lines)
    _, _, end = decks.timeline(POINT)
    assert f"meas tran qb1 find v(nabix_qvdd) at={end - 0.001:.6g}n" in lines
