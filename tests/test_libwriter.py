import numpy as np
import pytest
from liberty.parser import parse_liberty

from nabix import NabixError, libwriter
from nabix.cellmodel import Cell
from nabix.locked import Corner
from nabix.grid import LOADS, SLEWS

CORNER = Corner("typ", "tt", 2.5, 25)


def entries(edge_offset):
    """Distinct values for every entry, so that a swapped index or edge shows."""
    table = {}
    for edge, offset in edge_offset.items():
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS["x4"]):
                table[(edge, slew, load)] = {"delay": offset + 10 * i + j, "slew": offset + 100 + 10 * i + j,
                                             "energy": offset + 200 + 10 * i + j}
    return table


def result(arc_entries=None, leakage=None):
    cell = Cell("t_nand2_x4", [("A", "input"), ("B", "input"), ("Y", "output"), ("VDD", "inout"), ("VSS", "inout")],
                "nand", ["A", "B"], "Y", "x4")
    arc_entries = arc_entries or entries({"rise": 1000, "fall": 2000})
    return {"cell": cell, "corner": CORNER, "area": 12.5,
            "arcs": {pin: {"sense": "negative_unate", "entries": arc_entries} for pin in "AB"},
            "capacitance": {"A": (0.004, 0.006), "B": (0.005, 0.005)},
            "leakage": leakage or [({"A": 0, "B": 0}, 2.5e-12), ({"A": 0, "B": 1}, 1.5e-12),
                                   ({"A": 1, "B": 0}, 1.0e-12), ({"A": 1, "B": 1}, 4.0e-12)]}


def parsed(results):
    return parse_liberty(libwriter.library("t_lib", CORNER, results, "a test"))


def table_of(library, name, related="A"):
    pin = library.get_group("cell", "t_nand2_x4").get_group("pin", "Y")
    for timing in pin.get_groups("timing") + pin.get_groups("internal_power"):
        if timing["related_pin"].value == related:
            for group in timing.groups:
                if group.group_name == name:
                    return group
    raise AssertionError(name)


@pytest.mark.parametrize("name, offset", [("cell_rise", 1000), ("rise_transition", 1100), ("rise_power", 1200),
                                          ("cell_fall", 2000), ("fall_transition", 2100), ("fall_power", 2200)])
def test_each_table_holds_its_own_edge_in_index_order(name, offset):
    group = table_of(parsed([result()]), name)
    assert list(group.get_array("index_1")[0]) == SLEWS
    assert list(group.get_array("index_2")[0]) == LOADS["x4"]
    expect = np.array([[offset + 10 * i + j for j in range(5)] for i in range(5)])
    assert (group.get_array("values") == expect).all()


def test_rise_tables_hold_the_rising_edge():
    library = parsed([result(entries({"rise": 1, "fall": 3}))])
    assert table_of(library, "cell_rise").get_array("values")[0][0] == 1
    assert table_of(library, "cell_fall").get_array("values")[0][0] == 3


def test_units_and_thresholds():
    library = parsed([result()])
    assert library["time_unit"].value == "1ns"
    assert library["leakage_power_unit"].value == "1pW"
    assert library["capacitive_load_unit"] == [1.0, "pf"]
    for edge in ("rise", "fall"):
        assert library[f"input_threshold_pct_{edge}"] == 50
        assert library[f"slew_lower_threshold_pct_{edge}"] == 10
        assert library[f"slew_upper_threshold_pct_{edge}"] == 90
    cell = library.get_group("cell", "t_nand2_x4")
    assert cell["cell_leakage_power"] == pytest.approx(2.25)
    values = {g["when"].value: g["value"] for g in cell.get_groups("leakage_power")}
    assert values == {"!A&!B": pytest.approx(2.5), "!A&B": pytest.approx(1.5), "A&!B": pytest.approx(1.0),
                      "A&B": pytest.approx(4.0)}
    assert cell.get_group("pin", "A")["capacitance"] == pytest.approx(0.005)
    assert cell.get_group("pin", "Y")["function"].value == "!(A&B)"


def test_pins_follow_the_port_order():
    cell = parsed([result()]).get_group("cell", "t_nand2_x4")
    assert [g.args[0] for g in cell.groups if g.group_name == "pin"] == ["A", "B", "Y"]


def test_table_with_a_missing_point_fails():
    table = entries({"rise": 1000, "fall": 2000})
    del table[("fall", 0.1, 0.2)]
    with pytest.raises(NabixError, match="cell_fall of delay_x4: no delay at 0.1 ns and 0.2 pF"):
        libwriter.library("t_lib", CORNER, [result(table)], "a test")


def test_table_with_a_value_that_is_no_number_fails():
    table = entries({"rise": 1000, "fall": 2000})
    table[("rise", 0.5, 1.0)]["slew"] = float("nan")
    with pytest.raises(NabixError, match="rise_transition of delay_x4: no slew at 0.5 ns and 1.0 pF"):
        libwriter.library("t_lib", CORNER, [result(table)], "a test")


def test_input_without_capacitance_fails():
    broken = result()
    del broken["capacitance"]["B"]
    with pytest.raises(NabixError, match="no capacitance for pin B"):
        libwriter.library("t_lib", CORNER, [broken], "a test")


def test_cell_without_logic_gets_area_and_supplies_only():
    cell = Cell("t_fill", [("VDD", "inout"), ("VSS", "inout")])
    library = parsed([{"cell": cell, "corner": CORNER, "area": 2.4192, "arcs": {}, "capacitance": {}, "leakage": []}])
    group = library.get_group("cell", "t_fill")
    assert group["area"] == pytest.approx(2.4192)
    assert [g.group_name for g in group.groups] == ["pg_pin", "pg_pin"]
    assert [a.name for a in group.attributes] == ["area"]


# AN OUTPUT WITH A STATED SWING
def swing_result():
    cell = Cell("t_nand3_swing", [("A", "input"), ("B", "input"), ("C", "input"), ("Y", "output"), ("VDD", "inout"),
                                  ("VSS", "inout")], "nand", ["A", "B", "C"], "Y", "x4")
    states = cell.states()
    return {"cell": cell, "corner": CORNER, "area": 332.64, "arcs": {}, "levels": (0.95, 1.6),
            "capacitance": {"A": (0.021, 0.020), "B": (0.022, 0.020), "C": (0.023, 0.020)},
            "leakage": [(state, (k + 1) * 1e-12) for k, state in enumerate(states)]}


def test_output_with_a_stated_swing_has_a_direction_only():
    library = parsed([result(), swing_result()])
    cell = library.get_group("cell", "t_nand3_swing")
    output = cell.get_group("pin", "Y")
    assert [(a.name, str(a.value)) for a in output.attributes] == [
        ("direction", "output"), ("related_power_pin", "VDD"), ("related_ground_pin", "VSS")]
    assert output.groups == []
    assert [cell.get_group("pin", pin)["capacitance"] for pin in "ABC"] == [
        pytest.approx(0.0205), pytest.approx(0.021), pytest.approx(0.0215)]
    assert cell["cell_leakage_power"] == pytest.approx(4.5) and len(cell.get_groups("leakage_power")) == 8
    assert [g.args[0] for g in cell.groups if g.group_name == "pin"] == ["A", "B", "C", "Y"]
    assert table_of(library, "cell_rise").get_array("values")[0][0] == 1000


def test_library_of_swing_cells_alone_has_no_templates():
    library = parsed([swing_result()])
    assert not library.get_groups("lu_table_template") and not library.get_groups("power_lut_template")


def test_swing_input_without_capacitance_fails():
    broken = swing_result()
    del broken["capacitance"]["C"]
    with pytest.raises(NabixError, match="t_nand3_swing at typ: no capacitance for pin C"):
        libwriter.library("t_lib", CORNER, [broken], "a test")
