import itertools
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from nabix import NabixError, cellmodel, decks, expression, grid, leakage, lib, libwriter, locked
from conftest import ROOT

TYP = locked.Corner("typ", "tt", 2.5, 25)


def model(root, name, ports, body):
    """A Verilog model of NAME with PORTS ({name: direction}) and BODY, in ROOT/cells/NAME/."""
    folder = Path(root) / "cells" / name
    folder.mkdir(parents=True, exist_ok=True)
    declarations = "".join(f"  {direction} {port};\n" for port, direction in ports.items())
    names = ", ".join(ports)
    (folder / f"{name}.v").write_text(f"module {name} ({names});\n{declarations}\n{body}\nendmodule\n")
    return cellmodel.read_cell(name, root)


AOI21 = {"A1": "input", "A2": "input", "B": "input", "Y": "output"}


# EXPRESSIONS
def test_aoi21_of_the_library():
    cell = cellmodel.read_cell("hv_aoi21_x2", ROOT)
    assert cell.function() == "!((A1&A2)|B)" and cell.drive == "x2"
    assert cell.inputs == ["A1", "A2", "B"] and cell.output == "Y"


def test_expression_gives_function_arcs_and_drive(tmp_path):
    cell = model(tmp_path, "t_aoi21_x2", AOI21, "  assign Y = !((A1 & A2) | B);")
    assert cell.logic and cell.function() == "!((A1&A2)|B)"
    assert cell.sides("A1") == [({"A2": 1, "B": 0}, "negative_unate")]
    assert cell.sides("B") == [({"A1": 0, "A2": 0}, "negative_unate"), ({"A1": 0, "A2": 1}, "negative_unate"),
                               ({"A1": 1, "A2": 0}, "negative_unate")]
    assert len(cellmodel.arcs_of(cell)) == 5 and cell.drive == "x2"


@pytest.mark.parametrize("source, written", [
    ("A1 | A2 & B", "(A1|(A2&B))"),
    ("A1 & A2 | B", "((A1&A2)|B)"),
    ("A1 ^ A2 & B", "(A1^(A2&B))"),
    ("A1 | A2 ^ B", "(A1|(A2^B))"),
    ("~A1 & !(A2 | B)", "(!A1&!(A2|B))"),
    ("((A1)) & A2 & B", "(A1&A2&B)"),
])
def test_verilog_precedence_is_kept_in_the_liberty_text(tmp_path, source, written):
    cell = model(tmp_path, "t_x1", AOI21, f"  assign Y = {source};")
    assert cell.function() == written
    again = expression.Parser(written).parse()
    for state in cell.states():
        assert expression.evaluate(again, state) == cell.value(state)


def test_exclusive_or_has_no_single_sense(tmp_path):
    cell = model(tmp_path, "t_xor2_x1", {"A": "input", "B": "input", "Y": "output"}, "  assign Y = A ^ ~B;")
    assert cell.function() == "(A^!B)"
    assert [sense for _, sense in cell.sides("A")] == ["negative_unate", "positive_unate"]
    assert cell.sense("A") == "non_unate"


def test_primitives_keep_their_function():
    assert cellmodel.read_cell("hv_inv_x1", ROOT).function() == "!A"
    nand = cellmodel.Cell("t", [], "nand", ["A", "B", "C"], "Y")
    assert nand.function() == "!(A&B&C)" and nand.sense("A") == "negative_unate"
    assert cellmodel.Cell("t", [], "or", ["A", "B"], "Y").function() == "(A|B)"


@pytest.mark.parametrize("body, says", [
    ("  assign Y = !((A1 & A2) | B;", r"cannot read the expression of Y \(a '\(' is not closed\)"),
    ("  assign Y = A1 && A2 | B;", r"cannot read the expression of Y \(an operand is missing before '&'\)"),
    ("  assign Y = A1 + A2 | B;", r"cannot read the expression of Y \(cannot read '\+ A2 \| B'\)"),
    ("  assign Y = ;", r"cannot read the expression of Y \(nothing on the right-hand side\)"),
    ("  assign Y = !(A1 & A2) | B", r"cannot read|no driver"),
    ("  assign Y = !((A1 & C) | B);", r"reads C, which is not an input of t_x2"),
    ("  assign Y = !((A1 & A2) | VDD);", r"reads VDD, which is not an input of t_x2"),
    ("  assign Y = !((A1 & A2) | Y);", r"the expression of Y reads output Y"),
    ("  assign Y = !((A1 & A2) | B);\n  assign Y = B;", r"Y has 2 drivers"),
    ("  assign Y = !((A1 & A2) | B);\n  nor (Y, A1, B);", r"Y has 2 drivers"),
    ("  assign Y = !(A1 & A2);", r"input B never switches Y"),
    ("  assign Y = !((A1 & A2) | (B & !B));", r"input B never switches Y"),
    ("  assign Y = !((A1 & A2) | B) & 1'b1;", r"holds a constant"),
    ("  assign W = !((A1 & A2) | B);", r"W is driven, but it is not an output"),
    ("  assign Y[0] = B;", r"cannot read 'assign Y\[0\] = B;'"),
])
def test_expression_that_cannot_be_used_is_refused_naming_the_file(tmp_path, body, says):
    with pytest.raises(NabixError, match=r"cells/t_x2/t_x2\.v: .*(" + says + ")"):
        model(tmp_path, "t_x2", AOI21, body)


def test_two_outputs_from_inputs_are_refused(tmp_path):
    ports = {"A": "input", "Y": "output", "Z": "output"}
    with pytest.raises(NabixError, match="t_x1.v: nabix lib reads one output driven from the inputs, not 2"):
        model(tmp_path, "t_x1", ports, "  assign Y = A;\n  assign Z = !A;")


def test_gates_on_two_outputs_are_refused(tmp_path):
    ports = {"A": "input", "Y": "output", "Z": "output"}
    with pytest.raises(NabixError, match="t_x1.v: nabix lib reads one gate primitive that drives the one output"):
        model(tmp_path, "t_x1", ports, "  buf (Y, A);\n  not (Z, A);")


# DRIVE FROM THE NAME
@pytest.mark.parametrize("name, drive", [("t_x1", "x1"), ("t_x2", "x2"), ("t_x4", "x4"), ("t_block", "x4")])
def test_drive_comes_from_the_suffix(tmp_path, name, drive):
    assert model(tmp_path, name, AOI21, "  assign Y = !((A1 & A2) | B);").drive == drive


@pytest.mark.parametrize("name", ["t_x3", "t_x8"])
def test_drive_without_a_load_grid_is_refused(tmp_path, name):
    with pytest.raises(NabixError, match=f"{name}.v: no load grid for drive {name[2:]}"):
        model(tmp_path, name, AOI21, "  assign Y = !((A1 & A2) | B);")


def test_x2_grid_lies_between_x1_and_x4():
    for drive in grid.LOADS:
        assert grid.TYPICAL_LOAD[drive] in grid.LOADS[drive]
        assert grid.LOADS[drive] == sorted(grid.LOADS[drive])
    assert max(grid.LOADS["x1"]) < max(grid.LOADS["x2"]) < max(grid.LOADS["x4"])
    assert grid.TYPICAL_LOAD["x1"] < grid.TYPICAL_LOAD["x2"] < grid.TYPICAL_LOAD["x4"]


# TIE CELLS
TIE = {"HI": "output", "LO": "output"}


def test_tie_of_the_library():
    cell = cellmodel.read_cell("hv_tie", ROOT)
    assert cell.constants == {"HI": 1, "LO": 0} and not cell.logic and cell.inputs == []
    assert cell.function("HI") == "1" and cell.function("LO") == "0"


@pytest.mark.parametrize("body, says", [
    ("  assign HI = 1'b1;", "output LO has no driver"),
    ("  assign HI = 1'b1;\n  assign LO = !1'b1;", "LO of a cell without inputs must be 1'b0 or 1'b1"),
    ("  assign HI = 1'b1;\n  assign LO = !HI;", "the expression of LO reads output HI"),
    ("  assign HI = 1'b1;\n  assign LO = 1'b0;\n  assign LO = 1'b0;", "LO has 2 drivers"),
    ("  assign HI = 1'b2;\n  assign LO = 1'b0;", "cannot read the expression of HI"),
])
def test_tie_that_cannot_be_used_is_refused(tmp_path, body, says):
    with pytest.raises(NabixError, match=f"t_tie.v: {says}"):
        model(tmp_path, "t_tie", TIE, body)


def test_constant_on_a_cell_with_inputs_is_refused(tmp_path):
    with pytest.raises(NabixError, match="the expression of Y holds a constant"):
        model(tmp_path, "t_x1", {"A": "input", "Y": "output"}, "  assign Y = 1'b1;")


@pytest.mark.parametrize("current, power", [(-0.9e-15, 0.0), (0.9e-15, 0.0), (-1.1e-15, 2.75e-15), (1.1e-15, -2.75e-15)])
def test_tie_leakage_below_the_floor_is_zero(tmp_path, current, power):
    cell = model(tmp_path, "t_tie", TIE, "  assign HI = 1'b1;\n  assign LO = 1'b0;")
    assert leakage.tie_power(cell, TYP, {"i": current, "hi": 2.5, "lo": 0.0}, Path("t.sp")) == pytest.approx(power)


@pytest.mark.parametrize("hi, lo", [(2.44, 0.0), (2.5, 0.06)])
def test_tie_output_off_its_rail_fails(tmp_path, hi, lo):
    cell = model(tmp_path, "t_tie", TIE, "  assign HI = 1'b1;\n  assign LO = 1'b0;")
    with pytest.raises(NabixError, match=r"t.sp: (HI is at 2.44 V, not at 2.5 V|LO is at 0.06 V, not at 0 V)"):
        leakage.tie_power(cell, TYP, {"i": 0.0, "hi": hi, "lo": lo}, Path("t.sp"))


def test_tie_output_just_inside_its_rail_passes(tmp_path):
    cell = model(tmp_path, "t_tie", TIE, "  assign HI = 1'b1;\n  assign LO = 1'b0;")
    assert leakage.tie_power(cell, TYP, {"i": 0.0, "hi": 2.46, "lo": 0.04}, Path("t.sp")) == 0.0


def test_tie_deck_sets_no_node():
    cell = cellmodel.read_cell("hv_tie", ROOT)
    deck = decks.tie_deck(cell, TYP, Path("t.spice"))
    assert ".nodeset" not in deck and deck.count("\nop\n") == 1
    assert 'echo "nabix state 0 i=$&i(vvdd) hi=$&v(hi) lo=$&v(lo)"' in deck


def test_tie_in_the_liberty_has_functions_and_no_arcs():
    cell = cellmodel.read_cell("hv_tie", ROOT)
    result = {"cell": cell, "corner": TYP, "area": 9.6768, "arcs": {}, "capacitance": {}, "leakage": [({}, 3e-12)]}
    library = parse_liberty(libwriter.library("t_lib", TYP, [result], "a test"))
    group = library.get_group("cell", "hv_tie")
    assert group["cell_leakage_power"] == pytest.approx(3.0) and group.get_groups("leakage_power") == []
    for pin, function in (("HI", "1"), ("LO", "0")):
        found = group.get_group("pin", pin)
        assert found["function"].value == function and found["direction"] == "output"
        assert found.groups == []
    assert library.get_groups("lu_table_template") == []


def test_tie_is_counted_as_one_operating_point(monkeypatch, tmp_path):
    cell = cellmodel.read_cell("hv_tie", ROOT)
    netlist = tmp_path / "n.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setattr(lib, "tie_leakage", lambda *args: 0.0)
    job = lib.Characterisation(cell, locked.corners(ROOT)["typ"], netlist, tmp_path, lambda text: None).start()
    assert {k: job.tally[k] for k in ("transient", "op", "sessions")} == {"transient": 0, "op": 1, "sessions": 1}


# THE LIBERTY OF AN EXPRESSION CELL
def test_expression_cell_gets_its_grid_sense_and_function(tmp_path):
    cell = model(tmp_path, "t_xor2_x2", {"A": "input", "B": "input", "Y": "output"}, "  assign Y = A ^ B;")
    entries = {(edge, slew, load): {"delay": 1.0, "slew": 2.0, "energy": 3.0}
               for edge, slew, load in itertools.product(("rise", "fall"), grid.SLEWS, grid.LOADS["x2"])}
    result = {"cell": cell, "corner": TYP, "area": 5.0, "capacitance": {"A": (0.002, 0.002), "B": (0.002, 0.002)},
              "arcs": {pin: {"sense": cell.sense(pin), "entries": entries} for pin in "AB"},
              "leakage": [(state, 1e-12) for state in cell.states()]}
    library = parse_liberty(libwriter.library("t_lib", TYP, [result], "a test"))
    output = library.get_group("cell", "t_xor2_x2").get_group("pin", "Y")
    assert output["function"].value == "(A^B)" and output["max_capacitance"] == pytest.approx(0.2)
    assert {t["timing_sense"] for t in output.get_groups("timing")} == {"non_unate"}
    assert [g.args[0] for g in library.get_groups("lu_table_template")] == ["delay_x2"]
