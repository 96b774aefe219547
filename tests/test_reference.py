import re

import pytest

from nabix import NabixError, UsageError, lib, reference
from conftest import CASES, ROOT

SMALL_LIBERTY = CASES / "reference" / "nand3_1.lib"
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
    corner = lib.corners(ROOT)["typ"]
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
    corner = lib.corners(project)["typ"]
    folder = project / "run"
    with pytest.raises(UsageError, match=r"hv_inv_x1\.spice.*make extract"):
        reference.receiver(corner, VDD, [CONV_LOW], folder, project, log=lambda text: None)
    with pytest.raises(UsageError, match=r"hv_inv_x1\.spice.*make extract"):
        reference.receiver_hold(corner, VDD, CONV_LOW, folder, project)
    with pytest.raises(UsageError, match=r"bc_nand3_conv\.spice.*make extract"):
        reference.settled_current("bc_nand3_conv", corner, VDD, folder, project, log=lambda text: None)


def test_settled_current_refuses_the_latch_and_other_cells(tmp_path):
    corner = lib.corners(ROOT)["typ"]
    with pytest.raises(UsageError, match="latch"):
        reference.settled_current("bc_nand3_fcepd", corner, VDD, tmp_path, ROOT, log=lambda text: None)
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
