import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from nabix import NabixError, cellmodel, decks, grid, leakage, lib, locked, verilog
from conftest import CASES, ROOT

PORTS = [("A", "input"), ("B", "input"), ("C", "input"), ("Y", "output"), ("VDD", "inout"), ("VSS", "inout")]
CONV = cellmodel.Cell("bc_nand3_conv", PORTS, "nand", ["A", "B", "C"], "Y")
CORNERS = locked.corners(ROOT)
TYP, SLOW = CORNERS["typ"], CORNERS["slow"]
SWING = CASES / "lib" / "swing"


def config(root, body):
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / "hvlib.toml").write_text(body)
    return root


def conv_entry(levels):
    return f'[[cell]]\nname = "bc_nand3_conv"\nrow = false\nlevels = {levels}\n'


# LEVELS FROM THE [[cell]] ENTRY
@pytest.mark.parametrize("levels, typ, slow", [
    ("{Y = [0.95, 1.45]}", (0.95, 1.45), (0.95, 1.45)),
    ('{Y = [0.95, "vdd - 0.9"]}', (0.95, 1.6), (0.95, 1.35)),
    ('{Y = ["vdd * 0.3", "vdd*0.7"]}', (0.75, 1.75), (0.675, 1.575)),
    ("{Y = [1, 2]}", (1.0, 2.0), (1.0, 2.0)),
    ("{Y = [1.44, 1.45]}", (1.44, 1.45), (1.44, 1.45)),
    ('{Y = [0.01, "vdd - 0.01"]}', (0.01, 2.49), (0.01, 2.24)),
])
def test_levels_are_read_at_each_corner(tmp_path, levels, typ, slow):
    config(tmp_path, conv_entry(levels))
    assert leakage.output_levels(CONV, TYP, tmp_path) == pytest.approx(typ)
    assert leakage.output_levels(CONV, SLOW, tmp_path) == pytest.approx(slow)


@pytest.mark.parametrize("levels, message", [
    ("{Y = [1.45, 1.45]}", r"at typ the highest 0 of Y \(1.45 V\) is not below its lowest 1 \(1.45 V\)"),
    ("{Y = [1.45, 0.95]}", r"at typ the highest 0 of Y \(1.45 V\) is not below its lowest 1 \(0.95 V\)"),
    ('{Y = [0.95, "vdd - 0"]}', r"at typ the levels of Y \(0.95 and 2.5 V\) do not lie between 0 and 2.5 V"),
    ("{Y = [0, 1.45]}", r"at typ the levels of Y \(0 and 1.45 V\) do not lie between 0 and 2.5 V"),
    ('{Y = ["vdd + 0.9", 1.45]}', "level 'vdd \\+ 0.9' of Y is neither a number"),
    ('{Y = ["vdd - x", 1.45]}', "level 'vdd - x' of Y is neither a number"),
    ('{Y = ["0.95", 1.45]}', "level '0.95' of Y is neither a number"),
    ('{Y = ["vdd - 0.9 V", 1.45]}', "level 'vdd - 0.9 V' of Y is neither a number"),
    ("{Y = [true, 1.45]}", "level True of Y is neither a number"),
    ("{Y = [nan, 1.45]}", "level nan of Y is neither a number"),
    ("{Y = [0.95]}", r"levels of Y must be two values, highest 0 and lowest 1, not \[0.95\]"),
    ("{Y = [0.95, 1.2, 1.45]}", r"levels of Y must be two values, highest 0 and lowest 1, not \[0.95, 1.2, 1.45\]"),
    ("{Y = 0.95}", "levels of Y must be two values, highest 0 and lowest 1, not 0.95$"),
    ("[0.95, 1.45]", "levels must be a table of pins"),
    ("{}", "levels must be a table of pins"),
    ("{A = [0.9, 1.2], Y = [0.95, 1.45]}", r"levels on A, which is not the cell's output \(Y\)"),
    ("{Z = [0.95, 1.45]}", "levels on Z, which is not the cell's output"),
])
def test_garbled_levels_fail_naming_file_and_cell(tmp_path, levels, message):
    config(tmp_path, conv_entry(levels))
    with pytest.raises(NabixError, match=r"hvlib.toml: bc_nand3_conv: " + message):
        leakage.output_levels(CONV, TYP, tmp_path)


def test_levels_that_hold_at_typ_only_fail_at_slow(tmp_path):
    config(tmp_path, conv_entry('{Y = [1.1, "vdd - 1.2"]}'))
    assert leakage.output_levels(CONV, TYP, tmp_path) == pytest.approx((1.1, 1.3))
    with pytest.raises(NabixError, match=r"bc_nand3_conv: at slow the highest 0 of Y \(1.1 V\)"):
        leakage.output_levels(CONV, SLOW, tmp_path)


def test_levels_on_a_cell_without_output_fail(tmp_path):
    config(tmp_path, '[[cell]]\nname = "hv_tap"\nlevels = {Y = [0.95, 1.45]}\n')
    tap = cellmodel.Cell("hv_tap", [("VDD", "inout"), ("VSS", "inout")])
    with pytest.raises(NabixError, match="hv_tap: levels on Y, which is not the cell's output$"):
        leakage.output_levels(tap, TYP, tmp_path)


@pytest.mark.parametrize("body, message", [
    ('[library]\ncells = ["hv_inv_x1"]\nlevels = {Y = [0.95, 1.45]}\n', r"levels in \[library\]"),
    (conv_entry("{Y = [0.95, 1.45]}") * 2, r"bc_nand3_conv has 2 \[\[cell\]\] entries"),
    ('[[cell]\nname = "bc_nand3_conv"\n', "hvlib.toml: "),
])
def test_garbled_configuration_fails_naming_the_file(tmp_path, body, message):
    config(tmp_path, body)
    with pytest.raises(NabixError, match=message):
        leakage.output_levels(CONV, TYP, tmp_path)


@pytest.mark.parametrize("body", [None, '[[cell]]\nname = "bc_nand3_fcepd"\nlevels = {Y = [0.95, 1.45]}\n',
                                  '[[cell]]\nname = "bc_nand3_conv"\nrow = false\n'])
def test_cell_without_levels_has_none(tmp_path, body):
    if body is not None:
        config(tmp_path, body)
    assert leakage.output_levels(CONV, TYP, tmp_path) is None


def test_committed_cells_have_no_levels():
    for name in ("hv_inv_x1", "hv_buf_x4", "hv_nand3_x1", "hv_nand3_x4", "bc_nand3_fcepd", "hv_tap"):
        assert leakage.output_levels(cellmodel.read_cell(name, ROOT), TYP, ROOT) is None


# JUDGING AN OUTPUT AGAINST ITS LEVEL
@pytest.mark.parametrize("value, bit, expect", [(0.95, 0, True), (0.9501, 0, False), (1.45, 1, True),
                                                (1.4499, 1, False), (0.0, 1, False), (2.5, 0, False)])
def test_output_is_judged_against_its_levels(value, bit, expect):
    assert leakage.at_level(value, bit, TYP, (0.95, 1.45)) is expect


@pytest.mark.parametrize("value, bit, expect", [(0.05, 0, True), (0.0501, 0, False), (2.45, 1, True),
                                                (2.4499, 1, False), (1.45, 1, False)])
def test_output_without_levels_is_judged_against_its_rail(value, bit, expect):
    assert leakage.at_level(value, bit, TYP) is expect


# RUNS OF A CELL WITH A STATED SWING: AN HBT BLOCK IS HELD THROUGH ITS STATES WHETHER OR NOT A SOLVE MISSED
@pytest.mark.parametrize("held, transients, sessions", [([], 12 + 1, 3), ([{"A": 1, "B": 1, "C": 1}], 12 + 1, 3)])
def test_count_of_runs_of_a_swing_cell(monkeypatch, tmp_path, held, transients, sessions):
    netlist = tmp_path / "n.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setattr(lib, "swing_capacitance", lambda *args: {})
    monkeypatch.setattr(lib, "leakage", lambda *args, **kwargs: ([], held))
    job = lib.Characterisation(CONV, TYP, netlist, tmp_path, lambda text: None, (0.95, 1.45)).start()
    assert job.to_run == [] and {k: job.tally[k] for k in ("transient", "op", "sessions")} == {
        "transient": transients, "op": 8, "sessions": sessions}


def test_swing_cell_has_no_specify_delays():
    assert lib.specify_delays({"cell": CONV, "arcs": {}, "levels": (0.95, 1.45)}) == {}


def test_swing_deck_measures_no_crossing():
    point = decks.Point("A", {"B": 1, "C": 1}, "negative_unate", grid.TYPICAL_SLEW, decks.SWING_LOAD, decks.SWING_WINDOW_NS)
    lines = decks.swing_lines(CONV, TYP, point, 0)
    assert not [line for line in lines if " when " in line or " trig " in line]
    assert "alterparam cl=0.2p" in lines and "tran 1p 42.25n 0 0.2n" in lines
    assert "meas tran ya find v(y) at=22.124n" in lines and "meas tran yb find v(y) at=42.249n" in lines


def test_every_side_state_of_a_pin_is_run_and_only_one_switches_a_nand3():
    states = cellmodel.side_states(CONV, "A")
    assert [state for state, _ in states] == [{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]
    assert [sense for _, sense in states] == [None, None, None, "negative_unate"]


def fake_swing_run(monkeypatch, charges, levels_of_y):
    """swing.sp answered with input charges (fC) per point and Y at the end of each window."""
    def run_deck(text, folder, name, progress=None):
        return [f"nabix point {k} ca={-charge[0] * 1e-15} ya={levels_of_y[k][0]} cb={charge[1] * 1e-15} "
                f"yb={levels_of_y[k][1]}" for k, charge in enumerate(charges)]
    monkeypatch.setattr(lib, "run_deck", run_deck)


def test_swing_capacitance_is_the_mean_over_side_states(monkeypatch, tmp_path):
    # points run A, B, C in turn over four side states each; the switching state is the last of A's four
    charges = [(10.0, 10.0), (10.0, 10.0), (10.0, 10.0), (30.0, 20.0)] + [(25.0, 25.0)] * 8
    held = [(2.0, 2.0)] * 12
    held[3] = (0.5, 2.0)
    for k in (7, 11):
        held[k] = (0.5, 2.0)
    fake_swing_run(monkeypatch, charges, held)
    found = lib.swing_capacitance(CONV, TYP, "unused.spice", tmp_path, (0.95, 1.6))
    assert found["A"] == pytest.approx((15.0 / 2.5 * 1e-3, 12.5 / 2.5 * 1e-3))
    assert found["B"] == pytest.approx((0.01, 0.01))


def test_a_state_that_holds_the_output_is_not_held_to_the_levels(monkeypatch, tmp_path):
    levels_of_y = [(2.0, 2.0)] * 12
    for k in (3, 7, 11):
        levels_of_y[k] = (0.5, 2.0)
    levels_of_y[0] = (1.2, 1.2)
    fake_swing_run(monkeypatch, [(10.0, 10.0)] * 12, levels_of_y)
    assert lib.swing_capacitance(CONV, TYP, "unused.spice", tmp_path, (0.95, 1.6))["A"] == pytest.approx((0.004, 0.004))


def test_a_switching_state_just_past_its_level_fails(monkeypatch, tmp_path):
    levels_of_y = [(2.0, 2.0)] * 12
    for k in (7, 11):
        levels_of_y[k] = (0.5, 2.0)
    levels_of_y[3] = (0.951, 2.0)
    fake_swing_run(monkeypatch, [(10.0, 10.0)] * 12, levels_of_y)
    with pytest.raises(NabixError, match=r"Y is at 0.951 V at the end of a 20 ns window, not at or below 0.95 V "
                                         r"\(pin A, side state \{'B': 1, 'C': 1\}"):
        lib.swing_capacitance(CONV, TYP, "unused.spice", tmp_path, (0.95, 1.6))


# REAL NGSPICE ON A BEHAVIOURAL NAND3 (0.6 V TO VDD - 0.6 V, 4, 5 AND 6 FF ON A, B, C, 1 GOHM LEAKAGE)
SWING_CELL = cellmodel.Cell("t_swing_nand3", PORTS, "nand", ["A", "B", "C"], "Y")


def test_capacitance_of_a_swing_cell(tmp_path):
    found = lib.swing_capacitance(SWING_CELL, TYP, SWING / "t_swing_nand3.spice", tmp_path, (0.95, 1.6))
    assert found == {pin: (pytest.approx(value, rel=0.01), pytest.approx(value, rel=0.01))
                     for pin, value in (("A", 0.004), ("B", 0.005), ("C", 0.006))}


def test_output_that_misses_its_level_fails_naming_the_deck(tmp_path):
    # 100 kohm into 0.2 pF leaves Y near 1.08 V after the 20 ns window of its fall
    slow = tmp_path / "slow.spice"
    slow.write_text((SWING / "t_swing_nand3.spice").read_text().replace("rout x Y 1k", "rout x Y 100k"))
    with pytest.raises(NabixError, match=r"swing.sp: Y is at 1.\d+ V at the end of a 20 ns window, not at or below "
                                         r"0.95 V \(pin A"):
        lib.swing_capacitance(SWING_CELL, TYP, slow, tmp_path / "run", (0.95, 1.6))


def test_leakage_of_a_swing_cell(tmp_path):
    powers, held = leakage.leakage(SWING_CELL, SLOW, SWING / "t_swing_nand3.spice", tmp_path, lambda text: None,
                               (0.95, 1.35))
    assert held == [] and len(powers) == 8
    assert all(power == pytest.approx(2.25 ** 2 / 1e9, rel=0.01) for _, power in powers)


def test_leakage_state_outside_the_levels_fails_naming_the_state(tmp_path):
    # Y of state 111 sits at 0.6 V, just above a highest 0 of 0.59 V, in the operating point and in the hold
    log = []
    with pytest.raises(NabixError, match=r"held.sp: in state \{'A': 1, 'B': 1, 'C': 1\} Y is at 0.6 V at the end of "
                                         r"its hold, not at or below 0.59 V"):
        leakage.leakage(SWING_CELL, TYP, SWING / "t_swing_nand3.spice", tmp_path, log.append, (0.59, 1.6))
    assert len(log) == 1 and "{'A': 1, 'B': 1, 'C': 1} holds Y at 0.6 V" in log[0]


def test_swing_cell_from_configuration_to_views(tmp_path):
    (tmp_path / "cells" / "t_swing_nand3").mkdir(parents=True)
    shutil.copy(SWING / "t_swing_nand3.v", tmp_path / "cells" / "t_swing_nand3")
    (tmp_path / "signoff").mkdir()
    shutil.copy(SWING / "hvlib.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "signoff" / "hvlib.limits.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "signoff" / "hvlib_corners.limits.toml", tmp_path / "signoff")
    for kind, suffix in (("extracted", "spice"), ("lef", "lef")):
        (tmp_path / "build" / kind).mkdir(parents=True)
        shutil.copy(SWING / f"t_swing_nand3.{suffix}", tmp_path / "build" / kind)

    written, counts = lib.build_views(["t_swing_nand3"], ["typ", "slow"], tmp_path, log=lambda text: None)
    assert {k: counts[k] for k in ("transient", "op", "sessions")} == {"transient": 24, "op": 16, "sessions": 4}
    for corner in ("typ", "slow"):
        cell = parse_liberty((tmp_path / "build" / "lib" / f"nabix_hv_{corner}.lib").read_text()).get_group(
            "cell", "t_swing_nand3")
        output = cell.get_group("pin", "Y")
        assert [a.name for a in output.attributes] == ["direction", "related_power_pin", "related_ground_pin"]
        assert output.groups == [] and output["direction"] == "output"
        assert cell.get_group("pin", "C")["capacitance"] == pytest.approx(0.006, rel=0.01)
        assert len(cell.get_groups("leakage_power")) == 8
    model = (tmp_path / "build" / "verilog" / "t_swing_nand3.v").read_text()
    assert model == (SWING / "t_swing_nand3.v").read_text()


# VERILOG MODEL WITHOUT ARCS
def test_model_without_arcs_has_no_specify_block():
    text = verilog.with_specify(SWING / "t_swing_nand3.v", "t_swing_nand3", {}, "lib/nabix_hv_typ.lib")
    assert "specify" not in text and text.rstrip().endswith("endmodule\n`endcelldefine")


def test_model_without_arcs_loses_an_old_specify_block():
    path = ROOT / "cells" / "hv_nand3_x4" / "hv_nand3_x4.v"
    assert "endspecify" in path.read_text()
    text = verilog.with_specify(path, "hv_nand3_x4", {}, "lib/nabix_hv_typ.lib")
    assert "specify" not in text and "nand (Y, A, B, C);" in text


def test_model_with_one_arc_has_a_specify_block():
    text = verilog.with_specify(SWING / "t_swing_nand3.v", "t_swing_nand3", {("A", "Y"): (0.1, 0.2)}, "a test")
    assert "  specify\n    (A => Y) = (0.1000, 0.2000);\n  endspecify\nendmodule" in text


@pytest.mark.parametrize("change, message", [("endmodule", "no endmodule"), ("module t_swing_nand3", "no module")])
def test_garbled_model_without_arcs_fails(tmp_path, change, message):
    path = tmp_path / "t_swing_nand3.v"
    path.write_text((SWING / "t_swing_nand3.v").read_text().replace(change, ""))
    with pytest.raises(NabixError, match=message):
        verilog.with_specify(path, "t_swing_nand3", {}, "a test")


def test_missing_model_fails(tmp_path):
    with pytest.raises(NabixError, match="t_swing_nand3.v: not found"):
        verilog.with_specify(tmp_path / "t_swing_nand3.v", "t_swing_nand3", {}, "a test")
