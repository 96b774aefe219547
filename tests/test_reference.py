import re

import pytest

from nabix import NabixError, UsageError, cellmodel, library, locked, reference, sweep
from conftest import CASES, ROOT

SMALL_LIBERTY = CASES / "reference" / "nand3_1.lib"
A21OI_LIBERTY = CASES / "report_aoi21" / "a21oi_1.lib"
A21OI_SIDES = CASES / "report_aoi21" / "a21oi_1_sides.txt"
KIT_SIDES = {"aoi21": A21OI_SIDES, "oai21": CASES / "report_oai21" / "o21ai_1_sides.txt",
             "nor4": CASES / "report_nor4" / "nor4_1_sides.txt"}
VDD = 2.5
CONV_LOW, CONV_HIGH = 0.58, 1.86        # bc_nand3_conv's own levels at typ and 2.5 V (reports/sweep.md)


# THE KIT'S NAND3 AGAINST THE KIT'S LIBERTY (NGSPICE)
def test_kit_nand3_delays_agree_with_the_kit_liberty(tmp_path):
    found = reference.reference_delays(tmp_path, log=lambda text: None)
    liberty = reference.kit_liberty()
    assert found["runs"] == 3 and sorted(found["pins"]) == ["A", "B", "C"]
    for pin, delays in found["pins"].items():
        table = liberty["pins"][pin]
        print(f"{pin}: tpLH {delays['tplh_ps']:.0f} ps (Liberty {table['cell_rise_ps']:.0f}), "
              f"tpHL {delays['tphl_ps']:.0f} ps (Liberty {table['cell_fall_ps']:.0f})")
        assert delays["tphl_ps"] > delays["tplh_ps"]
        assert delays["tplh_ps"] == pytest.approx(table["cell_rise_ps"], rel=0.1)
        assert delays["tphl_ps"] == pytest.approx(table["cell_fall_ps"], rel=0.1)
    assert found["tpd_ps"] == max(delays["tpd_ps"] for delays in found["pins"].values())


# THE RECEIVER: OPERATING POINT AGAINST A HOLD (NGSPICE)
def test_receiver_operating_point_agrees_with_a_hold(tmp_path):
    corner = locked.corners(ROOT)["typ"]
    low, high = reference.receiver(corner, VDD, [CONV_LOW, CONV_HIGH], tmp_path / "op", ROOT, log=lambda text: None)
    held = reference.receiver_hold(corner, VDD, CONV_LOW, tmp_path / "hold", ROOT)
    print(f"{CONV_LOW} V: {low['current_ua']:.4g} uA, Y at {low['y_v']:.4g} V (hold {held['current_ua']:.4g} uA, "
          f"Y at {held['y_v']:.4g} V); {CONV_HIGH} V: {high['current_ua']:.4g} uA, Y at {high['y_v']:.4g} V")
    assert low["input_v"] == CONV_LOW and held["input_v"] == CONV_LOW

    # a reduced low costs far more than the rails' leakage, so a sign or unit slip shows
    assert held["current_ua"] > 0.01
    assert low["current_ua"] == pytest.approx(held["current_ua"], rel=0.1)
    assert low["y_v"] == pytest.approx(held["y_v"], abs=0.05)
    assert low["y_v"] > 0.9 * VDD and high["y_v"] < 0.1 * VDD


# MISSING INPUTS
def test_missing_kit_files_are_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(UsageError, match=r"sg13g2_stdcell\.spice"):
        reference.kit_files()
    with pytest.raises(UsageError, match=r"sg13g2_stdcell\.spice"):
        reference.reference_delays(tmp_path / "run", log=lambda text: None)
    with pytest.raises(UsageError, match=r"sg13g2_stdcell_typ_1p20V_25C\.lib"):
        reference.kit_liberty()
    assert not (tmp_path / "run" / "reference.sp").exists()


def test_missing_extracted_netlist_names_make_extract(project):
    corner = locked.corners(project)["typ"]
    folder = project / "run"
    with pytest.raises(UsageError, match=r"hv_inv_x1\.spice.*make extract"):
        reference.receiver(corner, VDD, [CONV_LOW], folder, project, log=lambda text: None)
    with pytest.raises(UsageError, match=r"hv_inv_x1\.spice.*make extract"):
        reference.receiver_hold(corner, VDD, CONV_LOW, folder, project)
    with pytest.raises(UsageError, match=r"bc_nand3_conv\.spice.*make extract"):
        reference.settled_current("bc_nand3_conv", corner, VDD, folder, project, log=lambda text: None)


def test_settled_current_refuses_the_latch_and_other_cells(tmp_path):
    corner = locked.corners(ROOT)["typ"]
    with pytest.raises(UsageError, match="latch"):
        reference.settled_current("bc_nand3_fcepd", corner, VDD, tmp_path, ROOT, log=lambda text: None)
    with pytest.raises(UsageError, match="bc_aoi21_fcepd: no operating point for its static current, because its Y "
                                         "and F form a latch"):
        reference.settled_current("bc_aoi21_fcepd", corner, VDD, tmp_path, ROOT, log=lambda text: None)
    for cell in ("bc_oai21_fcepd", "bc_nor4_fcepd"):
        with pytest.raises(UsageError, match=f"{cell}: no operating point for its static current, because its Y "):
            reference.settled_current(cell, corner, VDD, tmp_path, ROOT, log=lambda text: None)
    with pytest.raises(UsageError, match="three"):
        reference.settled_current("hv_inv_x1", corner, VDD, tmp_path, ROOT, log=lambda text: None)
    assert not list(tmp_path.iterdir())


# KIT LIBERTY ON A SMALL CASE
def test_kit_liberty_interpolates_at_the_ramp_of_the_sweep():
    found = reference.kit_liberty(SMALL_LIBERTY)
    assert found["area_um2"] == pytest.approx(9.072)
    assert {pin: values["capacitance_pf"] for pin, values in found["pins"].items()} == {"A": 0.0029, "B": 0.003,
                                                                                        "C": 0.0031}

    # 20-80% thresholds put the ramp at 0.075 ns, halfway on both axes
    for pin, rise, fall in (("A", 250, 500), ("B", 250, 500), ("C", 500, 1000)):
        assert found["pins"][pin]["cell_rise_ps"] == pytest.approx(rise)
        assert found["pins"][pin]["cell_fall_ps"] == pytest.approx(fall)


def test_kit_liberty_follows_the_slew_thresholds(tmp_path):
    text = SMALL_LIBERTY.read_text()
    for edge in ("rise", "fall"):
        text = text.replace(f"lower_threshold_pct_{edge} : 20", f"lower_threshold_pct_{edge} : 10")
        text = text.replace(f"upper_threshold_pct_{edge} : 80", f"upper_threshold_pct_{edge} : 90")
    path = tmp_path / "wide.lib"
    path.write_text(text)
    assert reference.kit_liberty(path)["pins"]["A"]["cell_rise_ps"] == pytest.approx(300)


BROKEN = {
    "no cell": lambda text: text.replace("sg13g2_nand3_1", "sg13g2_nand2_1"),
    "cut": lambda text: text[:len(text) // 2],
    "garbled": lambda text: text.replace("delay_model : table_lookup;", "delay_model table_lookup;"),
    "no arc": lambda text: text.replace('related_pin : "C"', 'related_pin : "D"'),
    "short table": lambda text: text.replace('values ("0.1, 0.3", "0.2, 0.4");', 'values ("0.1, 0.3");', 1),
    "no template": lambda text: text.replace("lu_table_template (delay_2x2)", "lu_table_template (delay_3x3)"),
    "no threshold": lambda text: text.replace("slew_upper_threshold_pct_fall : 80;", ""),
}


@pytest.mark.parametrize("fault", BROKEN)
def test_broken_liberty_names_the_file(tmp_path, fault):
    text = SMALL_LIBERTY.read_text()
    broken = BROKEN[fault](text)
    assert broken != text
    path = tmp_path / "broken.lib"
    path.write_text(broken)
    with pytest.raises(NabixError, match=re.escape(str(path))):
        reference.kit_liberty(path)


# THE KIT CELL OF EACH FAMILY
def written_sides(family="aoi21"):
    """The sides of the family's kit cell as its function gives them, written out in a case file: input, then the
    other inputs."""
    found = []
    for line in KIT_SIDES[family].read_text().splitlines():
        pin, *side = line.split()
        found.append((pin, {name: int(bit) for name, bit in (word.split("=") for word in side)}))
    return found


def test_kit_cell_is_chosen_by_family():
    assert reference.kit_cell("nand3").name == "sg13g2_nand3_1"
    a21oi = reference.kit_cell("aoi21")
    assert a21oi.name == "sg13g2_a21oi_1" and a21oi.names == {"A1": "A1", "A2": "A2", "B": "B1"}
    assert a21oi.ports == ("Y", "A1", "A2", "B1", "VDD", "VSS")
    o21ai = reference.kit_cell("oai21")
    assert o21ai.name == "sg13g2_o21ai_1" and o21ai.names == {"A1": "A1", "A2": "A2", "B": "B1"}
    assert o21ai.ports == ("Y", "A1", "A2", "B1", "VDD", "VSS")
    nor4 = reference.kit_cell("nor4")
    assert nor4.name == "sg13g2_nor4_1" and nor4.names == {pin: pin for pin in "ABCD"}
    assert nor4.ports == ("Y", "A", "B", "C", "D", "VDD", "VSS")
    with pytest.raises(UsageError, match="nokit: no kit cell stands beside this family") as caught:
        reference.kit_cell("nokit")
    assert caught.value.exit_code == 2


def test_kit_function_is_held_to_the_family_model():
    assert reference.same_function(reference.kit_cell("aoi21"), cellmodel.read_cell("hv_aoi21_x2", ROOT))
    assert reference.same_function(reference.kit_cell("nand3"), cellmodel.read_cell("hv_nand3_x4", ROOT))
    assert not reference.same_function(reference.kit_cell("aoi21"), cellmodel.read_cell("hv_nand3_x4", ROOT))
    assert not reference.same_function(reference.kit_cell("nand3"), cellmodel.read_cell("hv_aoi21_x2", ROOT))


@pytest.mark.parametrize("family", ["oai21", "nor4"])
def test_kit_function_of_oai21_and_nor4_is_held_to_both_cells(family):
    kit = reference.kit_cell(family)
    for cell in library.FAMILIES[family]:
        assert reference.same_function(kit, cellmodel.read_cell(cell, ROOT)), cell

    # OAI21 and AOI21 share their input names, so only the function tells them apart
    other = {"oai21": "hv_aoi21_x2", "nor4": "hv_nand3_x1"}[family]
    assert not reference.same_function(kit, cellmodel.read_cell(other, ROOT))
    assert not reference.same_function(reference.kit_cell("aoi21"), cellmodel.read_cell("hv_oai21_x2", ROOT))


@pytest.mark.parametrize("family", ["aoi21", "oai21", "nor4"])
def test_kit_sides_are_those_of_the_case_file(family):
    kit = reference.kit_cell(family)
    assert [(pin, side) for pin, sides in reference.kit_sides(kit).items() for side in sides] == written_sides(family)


def test_kit_a21oi_deck_holds_each_input_at_its_side(tmp_path):
    dut, points, deck = reference.reference_deck("aoi21", tmp_path)
    assert points == written_sides()
    runs = deck.split(".control", 1)[1].split("reset")[:-1]
    assert len(runs) == len(points)
    for (pin, side), run in zip(points, runs):
        values = dict(re.findall(r"^alterparam (\w+)=(\S+)$", run, re.M))
        levels = {other: int(values[f"{other.lower()}_level"]) for other in dut.inputs}
        still = [other for other in dut.inputs if values[f"{other.lower()}_t1"] == f"{sweep.STILL_NS:g}n"]
        # the switched input moves and stands at VDD between its edges; every other input holds its side
        assert still == [other for other in dut.inputs if other != pin]
        assert levels == {**side, pin: 1}
    for (pin, side) in points:
        assert f"meas tran hl trig v({pin.lower()})" in deck


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_point_takes_the_largest_mean_in_either_order(order):
    points = [{"pin": "B1", "side_text": text, "tpd_ps": tpd}
              for text, tpd in (("A1=0 A2=0", 687.0), ("A1=1 A2=0", 848.0), ("A1=0 A2=1", 842.0))][::order]
    assert reference.slowest_point(points)["side_text"] == "A1=1 A2=0"


# THE KIT'S CELLS AGAINST THE KIT'S LIBERTY, AT EVERY SIDE (NGSPICE)
def kit_points(family, folder):
    found = reference.reference_delays(folder, family, log=lambda text: None)
    liberty = reference.kit_liberty(family=family)
    assert [(point["pin"], point["side"]) for point in found["points"]] == written_sides(family)
    by_side = {}
    for point in found["points"]:
        arc = reference.liberty_arc(liberty, point["pin"], point["side"])
        condition = f", when {arc['condition']}" if arc["condition"] else ""
        print(f"{point['pin']} ({point['side_text']}): tpLH {point['tplh_ps']:.0f} ps (Liberty "
              f"{arc['cell_rise_ps']:.0f}{condition}), tpHL {point['tphl_ps']:.0f} ps (Liberty {arc['cell_fall_ps']:.0f})")
        by_side[(point["pin"], point["side_text"])] = (point, arc)
    assert found["tpd_ps"] == max(point["tpd_ps"] for point in found["points"])
    return found, by_side


def test_kit_a21oi_delays_agree_with_the_kit_liberty_at_each_side(tmp_path):
    found, by_side = kit_points("aoi21", tmp_path)
    assert found["cell"] == "sg13g2_a21oi_1" and found["runs"] == 5
    for key, (point, arc) in by_side.items():
        assert point["tplh_ps"] == pytest.approx(arc["cell_rise_ps"], rel=0.1), key
        assert point["tphl_ps"] == pytest.approx(arc["cell_fall_ps"], rel=0.1), key

    # B1 rises through both parallel pMOS with A1 and A2 low, and through one otherwise
    assert by_side[("B1", "A1=0 A2=0")][0]["tplh_ps"] < 0.85 * by_side[("B1", "A1=1 A2=0")][0]["tplh_ps"]
    for pin in ("A1", "A2", "B1"):
        own = [point for point in found["points"] if point["pin"] == pin]
        assert found["pins"][pin]["tpd_ps"] == max(point["tpd_ps"] for point in own)


def test_kit_o21ai_delays_agree_with_the_kit_liberty_at_each_side(tmp_path):
    found, by_side = kit_points("oai21", tmp_path)
    assert found["cell"] == "sg13g2_o21ai_1" and found["runs"] == 5
    assert by_side[("B1", "A1=0 A2=1")][1]["condition"] == "(!A1 * A2)"
    for key, (point, arc) in by_side.items():
        assert point["tplh_ps"] == pytest.approx(arc["cell_rise_ps"], rel=0.1), key
        if key != ("B1", "A1=1 A2=1"):
            assert point["tphl_ps"] == pytest.approx(arc["cell_fall_ps"], rel=0.1), key

    # The kit's Liberty gives B1 one arc besides its conditional one, and it fits A1=1 A2=0. With A1 and A2
    # high, B1's nMOS pulls Y down through both parallel nMOS, and the three nMOS are drawn alike, so a hand
    # calculation gives that fall as (R + R/2) / (R + R) = 0.75 of the fall through one of the pair.
    both, one = by_side[("B1", "A1=1 A2=1")][0], by_side[("B1", "A1=1 A2=0")][0]
    assert both["tphl_ps"] / one["tphl_ps"] == pytest.approx(0.75, abs=0.04)


def test_kit_nor4_delays_agree_with_the_kit_liberty_at_each_side(tmp_path):
    found, by_side = kit_points("nor4", tmp_path)
    assert found["cell"] == "sg13g2_nor4_1" and found["runs"] == 4
    for key, (point, arc) in by_side.items():
        assert point["tplh_ps"] == pytest.approx(arc["cell_rise_ps"], rel=0.1), key
        assert point["tphl_ps"] == pytest.approx(arc["cell_fall_ps"], rel=0.1), key
        # four series pMOS against one nMOS, so a swapped edge shows
        assert point["tplh_ps"] > 3 * point["tphl_ps"], key


# THE KIT'S A21OI LIBERTY ON A WRITTEN CASE
def test_kit_liberty_keeps_each_conditional_arc_at_its_side():
    found = reference.kit_liberty(A21OI_LIBERTY, "aoi21")
    assert found["cell"] == "sg13g2_a21oi_1" and found["area_um2"] == pytest.approx(9.072)
    assert {pin: values["capacitance_pf"] for pin, values in found["pins"].items()} == {"A1": 0.0026, "A2": 0.0027,
                                                                                        "B1": 0.0025}
    # each table's values are centred on the ramp and 0.2 pF, so the arc gives its middle value
    expected = {("A1", "A2=1 B1=0"): (1200, 900, None), ("A2", "A1=1 B1=0"): (1300, 800, None),
                ("B1", "A1=1 A2=0"): (1000, 500, "(A1 * !A2)"), ("B1", "A1=0 A2=1"): (900, 450, "(!A1 * A2)"),
                ("B1", "A1=0 A2=0"): (600, 400, "(!A1 * !A2)")}
    for pin, side in written_sides():
        text = " ".join(f"{name}={bit}" for name, bit in side.items())
        arc = reference.liberty_arc(found, pin, side)
        assert (arc["cell_rise_ps"], arc["cell_fall_ps"], arc["condition"]) == pytest.approx(expected[(pin, text)])
    assert found["pins"]["B1"]["cell_rise_ps"] == pytest.approx(1100)


A21OI_BROKEN = {
    "no when holds": (lambda text: text.replace('when : "(!A1 * !A2)"', 'when : "(A1 * A2)"'), "holds at no side"),
    "when reads the pin": (lambda text: text.replace('when : "(!A1 * !A2)"', 'when : "(!B1 * !A2)"'),
                           "reads B1, not another input"),
    "two alike": (lambda text: text.replace('when : "(!A1 * !A2)"', 'when : "(A1 * !A2)"'),
                  "two timing groups from B1 to Y when"),
    "garbled when": (lambda text: text.replace('when : "(!A1 * !A2)"', 'when : "(!A1 ** !A2)"'), "cannot read"),
    "other function": (lambda text: text.replace('"!((A1*A2)+B1)"', '"!((A1+A2)*B1)"'), "not !((A1 & A2) | B1)"),
    "no default arc": (lambda text: text.replace('related_pin : "A1";', 'related_pin : "A1";\n        when : "A2";'),
                       "pin A1 lacks its capacitance or its arc to Y"),
}


@pytest.mark.parametrize("fault", A21OI_BROKEN)
def test_broken_a21oi_liberty_names_the_file(tmp_path, fault):
    change, message = A21OI_BROKEN[fault]
    text = A21OI_LIBERTY.read_text()
    broken = change(text)
    assert broken != text
    path = tmp_path / "broken.lib"
    path.write_text(broken)
    with pytest.raises(NabixError, match=re.escape(str(path)) + ".*" + re.escape(message)):
        reference.kit_liberty(path, "aoi21")
