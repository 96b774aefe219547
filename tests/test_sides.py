import itertools
import re
import shutil

import pytest

from nabix import NabixError, sweep
from conftest import CASES, ROOT, nabix

SIDES = CASES / "sides"


def read(cell, tmp_path, root=SIDES):
    """The Dut of CELL from its Verilog model under ROOT, on a netlist that holds only its ports."""
    three = "A1 A2 B Y VDD VSS"
    ports = {"aoi21_case": three, "garbled_case": three, "hv_aoi21_x2": three, "oai21_case": three, "hv_oai21_x2": three,
             "nor4_case": "A B C D Y VDD VSS", "hv_nor4_x2": "A B C D Y VDD VSS"}.get(cell, "A B C Y VDD VSS")
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(f".subckt {cell} {ports}\n.ends\n")
    return sweep.read_dut(cell, netlist, root)


# THE READER
@pytest.mark.parametrize("cell, root", [("aoi21_case", SIDES), ("hv_aoi21_x2", ROOT)])
def test_aoi21_sides(tmp_path, cell, root):
    dut = read(cell, tmp_path, root)
    assert sweep.sides(dut, "A1") == [{"A2": 1, "B": 0}]
    assert sweep.sides(dut, "A2") == [{"A1": 1, "B": 0}]
    assert sweep.sides(dut, "B") == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert [sweep.side_text(dut, side) for side in sweep.sides(dut, "B")] == ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]


@pytest.mark.parametrize("cell, root", [("nand3_case", SIDES), ("hv_nand3_x1", ROOT)])
def test_nand3_holds_the_other_inputs_high(tmp_path, cell, root):
    dut = read(cell, tmp_path, root)
    assert {pin: sweep.sides(dut, pin) for pin in "ABC"} == {"A": [{"B": 1, "C": 1}], "B": [{"A": 1, "C": 1}],
                                                             "C": [{"A": 1, "B": 1}]}


@pytest.mark.parametrize("cell, root", [("oai21_case", SIDES), ("hv_oai21_x2", ROOT)])
def test_oai21_sides(tmp_path, cell, root):
    dut = read(cell, tmp_path, root)
    assert sweep.sides(dut, "A1") == [{"A2": 0, "B": 1}]
    assert sweep.sides(dut, "A2") == [{"A1": 0, "B": 1}]
    assert sweep.sides(dut, "B") == [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}]
    assert [sweep.side_text(dut, side) for side in sweep.sides(dut, "B")] == ["A1=0 A2=1", "A1=1 A2=0", "A1=1 A2=1"]


@pytest.mark.parametrize("cell, root", [("nor4_case", SIDES), ("hv_nor4_x2", ROOT)])
def test_nor4_holds_the_other_three_inputs_low(tmp_path, cell, root):
    dut = read(cell, tmp_path, root)
    assert dut.inputs == ["A", "B", "C", "D"]
    assert {pin: sweep.sides(dut, pin) for pin in "ABCD"} == {
        "A": [{"B": 0, "C": 0, "D": 0}], "B": [{"A": 0, "C": 0, "D": 0}], "C": [{"A": 0, "B": 0, "D": 0}],
        "D": [{"A": 0, "B": 0, "C": 0}]}
    assert sweep.side_text(dut, sweep.sides(dut, "C")[0]) == "A=0 B=0 D=0"


def test_side_text_keeps_port_order_whatever_the_order_given(tmp_path):
    dut = read("aoi21_case", tmp_path)
    assert sweep.side_text(dut, {"B": 0, "A2": 1}) == sweep.side_text(dut, {"A2": 1, "B": 0}) == "A2=1 B=0"


def test_input_that_cannot_move_y_is_an_error_naming_file_and_input(tmp_path):
    with pytest.raises(NabixError, match=r"cells/idle_case/idle_case\.v: input C never switches Y"):
        read("idle_case", tmp_path)


def test_input_that_reads_no_side_is_an_error_naming_file_and_input(tmp_path):
    dut = read("aoi21_case", tmp_path)
    dut.sides["B"] = []
    with pytest.raises(NabixError, match=r"cells/aoi21_case/aoi21_case\.v: input B never moves Y"):
        sweep.sides(dut, "B")


def test_garbled_expression_is_an_error_naming_file_and_expression(tmp_path):
    with pytest.raises(NabixError, match=r"cells/garbled_case/garbled_case\.v: cannot read the expression of Y "
                                         r"\(an operand is missing before '\)'\)"):
        read("garbled_case", tmp_path)


def test_positive_unate_side_is_refused_not_measured(tmp_path):
    with pytest.raises(NabixError, match=r"positive_case\.v: C moves Y the same way as itself with A=1 B=1"):
        read("positive_case", tmp_path)


# HELD LEVELS OF A RUN
def test_moving_sets_the_held_levels_of_the_side(tmp_path):
    dut = read("aoi21_case", tmp_path)
    params = sweep.moving(dut, "B", {"t1": 1.0, "t2": 17.0}, {"A1": 1, "A2": 0})
    assert params["b_t1"] == "1n" and params["b_t2"] == "17n"
    assert params["a1_t1"] == params["a2_t1"] == f"{sweep.STILL_NS:g}n"
    assert (params["a1_level"], params["a2_level"], params["b_level"]) == (1, 0, 1)


def test_moving_without_a_side_takes_the_only_one(tmp_path):
    dut = read("aoi21_case", tmp_path)
    params = sweep.moving(dut, "A1", {"t1": 1.0})
    assert (params["a1_level"], params["a2_level"], params["b_level"]) == (1, 1, 0)
    with pytest.raises(NabixError, match="B moves Y under 3 assignments; name one"):
        sweep.moving(dut, "B", {"t1": 1.0})


def test_a_dut_without_its_sides_is_refused():
    dut = sweep.Dut("kit", ["A", "B", "C", "Y", "VDD", "VSS"], ["A", "B", "C"], "Y", None)
    with pytest.raises(NabixError, match="kit: no Verilog model read, so the held levels of B are unknown"):
        sweep.moving(dut, "B", {"t1": 1.0, "t2": 2.0, "t3": 3.0})


@pytest.mark.parametrize("side, message", [
    ({"A2": 0, "B": 0}, r"aoi21_case\.v: A1 does not move Y with A2=0 B=0"),
    ({"A2": 1}, r"do not set each of A2 B to 0 or 1"),
    ({"A2": 1, "B": 2}, r"do not set each of A2 B to 0 or 1"),
])
def test_a_side_that_does_not_sensitise_is_refused(tmp_path, side, message):
    dut = read("aoi21_case", tmp_path)
    with pytest.raises(NabixError, match=message):
        sweep.moving(dut, "A1", {"t1": 1.0}, side)


@pytest.mark.parametrize("cell, pin, side, message", [
    ("oai21_case", "A1", {"A2": 1, "B": 1}, r"oai21_case\.v: A1 does not move Y with A2=1 B=1"),
    ("oai21_case", "A2", {"A1": 0, "B": 0}, r"oai21_case\.v: A2 does not move Y with A1=0 B=0"),
    ("oai21_case", "B", {"A1": 0, "A2": 0}, r"oai21_case\.v: B does not move Y with A1=0 A2=0"),
    ("nor4_case", "A", {"B": 0, "C": 0, "D": 1}, r"nor4_case\.v: A does not move Y with B=0 C=0 D=1"),
    ("nor4_case", "D", {"A": 0, "B": 0}, r"do not set each of A B C to 0 or 1"),
])
def test_oai21_and_nor4_refuse_a_side_that_does_not_sensitise(tmp_path, cell, pin, side, message):
    dut = read(cell, tmp_path)
    with pytest.raises(NabixError, match=message):
        sweep.moving(dut, pin, {"t1": 1.0}, side)


def test_nor4_moving_holds_the_other_three_low(tmp_path):
    dut = read("nor4_case", tmp_path)
    params = sweep.moving(dut, "B", {"t1": 1.0, "t2": 17.0})
    assert [params[f"{pin}_level"] for pin in "abcd"] == [0, 1, 0, 0]
    assert params["b_t2"] == "17n" and params["a_t1"] == params["d_t1"] == f"{sweep.STILL_NS:g}n"


def test_sources_hold_each_input_at_its_level(tmp_path):
    dut = read("aoi21_case", tmp_path)
    delay = "\n".join(sweep.delay_sources(dut))
    assert ".param b_level=1 b_t1=" in delay
    assert "vb b 0 pwl(0 {vdd*b_level} {b_t1} {vdd*b_level} {b_t1+ramp} 0 {b_t2} 0 {b_t2+ramp} {vdd*b_level}" in delay
    toggle = "\n".join(sweep.toggle_sources(dut))
    assert "va2 a2 0 pulse({vdd*a2_level} 0 {a2_td}" in toggle


# THE SLOWEST SIDE
def delay_row(pin, side, tpd):
    return {"kind": "delay", "pin": pin, "held": side, "side": str(side), "tpd_ps": tpd,
            "tplh_ps": tpd and tpd * 1.2, "tphl_ps": tpd and tpd * 0.8}


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_slowest_side_is_the_largest_mean_delay_in_any_order(tmp_path, order):
    dut = read("aoi21_case", tmp_path)
    b_rows = [delay_row("B", side, tpd) for side, tpd in zip(sweep.sides(dut, "B"), (300.0, 320.0, 310.0))]
    rows = [delay_row("A1", {"A2": 1, "B": 0}, 400.0), delay_row("A2", {"A1": 1, "B": 0}, 390.0)]
    rows += [b_rows[k] for k in order]
    assert sweep.slowest_sides(dut, rows) == {"A1": {"A2": 1, "B": 0}, "A2": {"A1": 1, "B": 0}, "B": {"A1": 0, "A2": 1}}


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_oai21_slowest_side_of_b_in_any_order(tmp_path, order):
    dut = read("oai21_case", tmp_path)
    b_rows = [delay_row("B", side, tpd) for side, tpd in zip(sweep.sides(dut, "B"), (330.0, 329.0, 250.0))]
    rows = [delay_row("A1", {"A2": 0, "B": 1}, 400.0), delay_row("A2", {"A1": 0, "B": 1}, 410.0)]
    rows += [b_rows[k] for k in order]
    assert sweep.slowest_sides(dut, rows)["B"] == {"A1": 0, "A2": 1}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_side_without_a_transition_is_slowest(tmp_path, order):
    dut = read("aoi21_case", tmp_path)
    b_rows = [delay_row("B", {"A1": 0, "A2": 0}, 900.0), delay_row("B", {"A1": 1, "A2": 0}, None)]
    rows = [delay_row("A1", {"A2": 1, "B": 0}, 400.0), delay_row("A2", {"A1": 1, "B": 0}, 390.0)]
    rows += [b_rows[k] for k in order]
    assert sweep.slowest_sides(dut, rows)["B"] == {"A1": 1, "A2": 0}


def test_input_without_a_run_has_no_slowest_side(tmp_path):
    dut = read("aoi21_case", tmp_path)
    with pytest.raises(NabixError, match="no delay run of A2"):
        sweep.slowest_sides(dut, [delay_row("A1", {"A2": 1, "B": 0}, 400.0), delay_row("B", {"A1": 0, "A2": 0}, 1.0)])


# WHICH RUNS A CORNER MAKES
def aoi21_delay(pin, levels):
    """B is slowest with A1=0 A2=1."""
    return {"A1": 300.0, "A2": 310.0}.get(pin) or {(0, 0): 250.0, (0, 1): 330.0, (1, 0): 320.0}[
        (levels["A1"], levels["A2"])]


def nand3_delay(pin, levels):
    return {"A": 300.0, "B": 310.0, "C": 320.0}[pin]


def oai21_delay(pin, levels):
    """B is slowest with A1=1 A2=0, and A2 is the slowest input."""
    return {"A1": 300.0, "A2": 340.0}.get(pin) or {(0, 1): 320.0, (1, 0): 330.0, (1, 1): 250.0}[
        (levels["A1"], levels["A2"])]


class Recording:
    """A bench without ngspice that records its runs; the toggle rate is 300 MHz."""

    label = "recording"

    def __init__(self, dut, delay):
        self.dut, self.delay, self.calls = dut, delay, []

    def log(self, text):
        pass

    def delay_point(self, pin, vdd, load_pf, side=None):
        levels = sweep.held(self.dut, pin, side)
        self.calls.append(("delay", pin, vdd, load_pf, sweep.side_text(self.dut, levels)))
        tpd = self.delay(pin, levels)
        return {"kind": "delay", "pin": pin, "side": sweep.side_text(self.dut, levels), "held": levels, "vdd": vdd,
                "load_pf": load_pf, "tplh_ps": tpd, "tphl_ps": tpd, "tpd_ps": tpd, "own_high": vdd, "own_low": 0.0,
                "settle_rise_ns": 1.0, "settle_fall_ns": 1.0, "own_settle_rise_ns": 1.0, "own_settle_fall_ns": 1.0}

    def toggle_run(self, pin, vdd, load_pf, frequency, criteria, side=None):
        self.calls.append(("toggle", pin, vdd, load_pf, sweep.side_text(self.dut, sweep.held(self.dut, pin, side))))
        settles = frequency <= 300e6
        return {figure: (settles, "") for figure in criteria}, None, {"kind": "toggle"}

    def supply_current(self, pin, vdd, load_pf, frequency, side=None):
        self.calls.append(("supply", pin, vdd, load_pf, sweep.side_text(self.dut, sweep.held(self.dut, pin, side))))
        return {"kind": "supply current", "pin": pin, "current_ua": 1.0}

    def static_current(self, vdd, load_pf):
        self.calls.append(("static", None, vdd, load_pf, ""))
        return {"kind": "static current", "current_ua": 1e-4}


def test_every_side_runs_at_one_point_and_the_slowest_everywhere_else(tmp_path):
    dut = read("aoi21_case", tmp_path)
    bench = Recording(dut, aoi21_delay)
    found = sweep.measure(bench, [2.0, 2.5, 3.3], 0.2)
    delays = [call for call in bench.calls if call[0] == "delay"]
    at_side_point = [call for call in delays if call[2:4] == (2.5, 0.2)]
    assert sorted(call[4] for call in at_side_point if call[1] == "B") == ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]
    assert len(at_side_point) == 5
    elsewhere = [call for call in delays if call[2:4] != (2.5, 0.2)]
    assert len(elsewhere) == 3 * (len(sweep.LOADS_PF) - 1 + 2)
    assert {call[4] for call in elsewhere if call[1] == "B"} == {"A1=0 A2=1"}
    assert {call[4] for call in elsewhere if call[1] == "A1"} == {"A2=1 B=0"}
    assert {call[1:] for call in bench.calls if call[0] in ("toggle", "supply")} == {
        ("B", vdd, 0.2, "A1=0 A2=1") for vdd in (2.0, 2.5, 3.3)}
    assert found["sides"]["B"] == {"A1": 0, "A2": 1}
    assert all(entry["pin"] == "B" and entry["side"] == "A1=0 A2=1" for entry in found["toggles"].values())


def test_nand3_runs_one_side_per_input_as_before(tmp_path):
    dut = read("nand3_case", tmp_path)
    bench = Recording(dut, nand3_delay)
    sweep.measure(bench, [2.0, 2.5], 0.2)
    delays = [call for call in bench.calls if call[0] == "delay"]
    assert len(delays) == 3 * (len(sweep.LOADS_PF) + 1)
    assert all(call[4] == " ".join(f"{p}=1" for p in "ABC" if p != call[1]) for call in delays)
    assert {call[1:] for call in bench.calls if call[0] in ("toggle", "supply")} == {
        ("C", vdd, 0.2, "A=1 B=1") for vdd in (2.0, 2.5)}


def test_oai21_runs_every_side_of_b_at_one_point_and_its_slowest_elsewhere(tmp_path):
    dut = read("oai21_case", tmp_path)
    bench = Recording(dut, oai21_delay)
    found = sweep.measure(bench, [2.0, 2.5], 0.2)
    delays = [call for call in bench.calls if call[0] == "delay"]
    assert [call[1:] for call in delays[:5]] == [("A1", 2.5, 0.2, "A2=0 B=1"), ("A2", 2.5, 0.2, "A1=0 B=1"),
                                                 ("B", 2.5, 0.2, "A1=0 A2=1"), ("B", 2.5, 0.2, "A1=1 A2=0"),
                                                 ("B", 2.5, 0.2, "A1=1 A2=1")]
    assert len(delays) == 5 + 3 * len(sweep.LOADS_PF)
    assert {call[4] for call in delays[5:] if call[1] == "B"} == {"A1=1 A2=0"}
    assert found["sides"] == {"A1": {"A2": 0, "B": 1}, "A2": {"A1": 0, "B": 1}, "B": {"A1": 1, "A2": 0}}
    assert {call[1:] for call in bench.calls if call[0] in ("toggle", "supply")} == {
        ("A2", vdd, 0.2, "A1=0 B=1") for vdd in (2.0, 2.5)}


@pytest.mark.parametrize("slowest", ["A", "D"])
def test_nor4_runs_one_side_per_input_and_toggles_the_slowest(tmp_path, slowest):
    dut = read("nor4_case", tmp_path)
    bench = Recording(dut, lambda pin, levels: 400.0 if pin == slowest else {"A": 300.0, "D": 310.0}.get(pin, 305.0))
    sweep.measure(bench, [2.0, 2.5], 0.2)
    delays = [call for call in bench.calls if call[0] == "delay"]
    assert len(delays) == 4 * (len(sweep.LOADS_PF) + 1)
    assert all(call[4] == " ".join(f"{p}=0" for p in "ABCD" if p != call[1]) for call in delays)
    side = " ".join(f"{p}=0" for p in "ABCD" if p != slowest)
    assert {call[1:] for call in bench.calls if call[0] in ("toggle", "supply")} == {
        (slowest, vdd, 0.2, side) for vdd in (2.0, 2.5)}
    assert sum(call[0] == "static" for call in bench.calls) == 2


# THE SWEEP'S COMMAND LINE ON A BROKEN MODEL
@pytest.fixture
def aoi21_project(project):
    for folder in ("extracted", "gds"):
        (project / "build" / folder).mkdir(parents=True)
    shutil.copy(ROOT / "build" / "extracted" / "hv_aoi21_x2.spice", project / "build" / "extracted")
    shutil.copy(ROOT / "build" / "gds" / "hv_aoi21_x2.sources.json", project / "build" / "gds")
    return project


@pytest.mark.parametrize("expression, message", [
    ("!((A1 & A2) | );", r"hv_aoi21_x2\.v: cannot read the expression of Y \(an operand is missing before '\)'\)"),
    ("!((A1 & A2) | (B & !B));", r"hv_aoi21_x2\.v: input B never switches Y"),
    ("!(A1 & A2) | B;", r"hv_aoi21_x2\.v: B moves Y the same way as itself with A1=1 A2=1"),
])
@pytest.mark.parametrize("args", [["aoi21", "--corners", "typ", "--vdd", "2.5"],
                                  ["hv_aoi21_x2", "--point", "--corners", "typ"]])
def test_sweep_of_a_broken_model_fails_naming_it_and_writes_nothing(aoi21_project, expression, message, args):
    model = aoi21_project / "cells" / "hv_aoi21_x2" / "hv_aoi21_x2.v"
    model.write_text(model.read_text().replace("!((A1 & A2) | B);", expression))
    done = nabix(aoi21_project, "sweep", *args)
    assert done.returncode == 1, done.stderr
    assert len(done.stderr.splitlines()) == 1
    assert re.search(message, done.stderr), done.stderr
    assert not (aoi21_project / "build" / "sweep").exists() and not (aoi21_project / "reports").exists()
