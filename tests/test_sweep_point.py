import re

import pytest
from liberty.parser import parse_liberty

from nabix import lib, parts, sweep
from nabix.session import Session
from conftest import ROOT, nabix

# These tests run ngspice on build/extracted, which make extract writes before pytest.
EXTRACTED = ROOT / "build" / "extracted"
VDD, LOAD = 2.5, 0.2


def liberty_delays(corner, cell):
    """Rise and fall delay of each input at 0.1 ns and 0.2 pF in the committed Liberty."""
    library = parse_liberty((ROOT / "lib" / f"nabix_hv_{corner}.lib").read_text())
    pin = library.get_group("cell", cell).get_group("pin", "Y")
    found = {}
    for group in pin.get_groups("timing"):
        values = {}
        for table in group.groups:
            if table.group_name in ("cell_rise", "cell_fall"):
                i = list(table.get_array("index_1")[0]).index(0.1)
                j = list(table.get_array("index_2")[0]).index(LOAD)
                values[table.group_name] = table.get_array("values")[i][j] * 1e3
        found[group["related_pin"].value] = values
    return found


# ONE POINT PER CORNER, AS THE SIGN-OFF BENCH RUNS IT
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_one_point_agrees_with_the_liberty(corner):
    done = nabix(ROOT, "sweep", "bc_nand3_fcepd", "--point", "--corners", corner, "--load", "0.2p")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    assert figures["no_transition"] == 0 and figures["q2_no_fall"] == 0
    assert figures["q2_saturated"] == 0 and figures["q2_nb2_mv"] < 500

    # a second simulation: nabix lib's tables, at the corner's own supply and the same ramp and load
    slowest = max(liberty_delays(corner, "bc_nand3_fcepd").values(), key=lambda d: d["cell_rise"] + d["cell_fall"])
    assert figures["tplh_ps"] == pytest.approx(slowest["cell_rise"], rel=0.05)
    assert figures["tphl_ps"] == pytest.approx(slowest["cell_fall"], rel=0.05)


# CROSS-CHECKS AT ONE POINT: TYP, 2.5 V, 0.2 PF
@pytest.fixture(scope="module")
def fcepd(tmp_path_factory):
    corner = lib.corners(ROOT)["typ"]
    dut = sweep.read_dut("bc_nand3_fcepd", EXTRACTED / "bc_nand3_fcepd.spice", ROOT)
    with Session(tmp_path_factory.mktemp("fcepd")) as session:
        bench = sweep.Bench(session, dut, sweep.models_of(corner), lambda text: None, "test")
        rows = [bench.delay_point(pin, VDD, LOAD) for pin in dut.inputs]
        worst = sweep.slowest(rows)
        peaks = {h.name: max(r["hbt"][h.name]["ic"] for r in rows) for h in dut.hbts}

        def rails(frequency):
            verdicts, _, _ = bench.toggle_run(worst["pin"], VDD, LOAD, frequency, {"rails": (VDD, 0.0, 0.1 * VDD)})
            return verdicts["rails"]

        toggle = sweep.search(rails, sweep.LOWER_HZ, sweep.UPPER_HZ,
                              sweep.estimate(worst["settle_rise_ns"], worst["settle_fall_ns"]))
        supply = bench.supply_current(worst["pin"], VDD, LOAD, sweep.STATED_HZ)
        static = bench.static_current(VDD, LOAD)
        session.close()
    return {"dut": dut, "worst": worst, "toggle": toggle, "supply": supply, "static": static, "peaks": peaks}


def test_toggle_rate_against_single_edge_settling(fcepd):
    worst = fcepd["worst"]
    hand = 1e9 / (2 * max(worst["settle_rise_ns"], worst["settle_fall_ns"]))
    assert fcepd["toggle"].rate_hz == pytest.approx(hand, rel=0.15)


def test_the_shared_parts_run_against_the_extracted_block(fcepd):
    # the run measures the schematic at the chosen pair with the same bench; the extracted block adds its
    # wiring, so the figures agree loosely, but a factor of 2 or Q1 and Q2 swapped shows
    found, _ = parts.read_grid(ROOT / "reports" / "shared_parts.csv")
    chosen, _, _ = parts.choose(found, (2, 4), ["bc_nand3_fcepd", "bc_nand3_conv", "bc_nand3_qc"])
    schematic = found[chosen.nx]["bc_nand3_fcepd"]
    assert {h.name: h.nx for h in fcepd["dut"].hbts} == dict(zip(("Q1", "Q2"), chosen.nx))
    assert fcepd["toggle"].rate_hz == pytest.approx(schematic.rate_hz, rel=0.15)
    assert fcepd["worst"]["tpd_ps"] == pytest.approx(schematic.tpd_ps, rel=0.15)
    for name in ("Q1", "Q2"):
        assert fcepd["peaks"][name] == pytest.approx(schematic.peak_a[name], rel=0.2), name
    assert (fcepd["peaks"]["Q2"] > fcepd["peaks"]["Q1"]) == (schematic.peak_a["Q2"] > schematic.peak_a["Q1"])


def test_peak_vce_of_q2_is_y_high_and_of_q1_is_vdd_less_y_low(fcepd):
    worst = fcepd["worst"]
    assert worst["hbt"]["Q2"]["vce"] == pytest.approx(worst["own_high"], rel=0.05)
    assert worst["hbt"]["Q1"]["vce"] == pytest.approx(VDD - worst["own_low"], rel=0.05)


def test_supply_current_against_c_vdd_f_and_the_static_current(fcepd):
    # C is the charge that one fall and one rise draw in a single-edge run, divided by VDD; it holds the
    # load and the cell's own nodes, so it can be no smaller than the load
    worst, supply, static = fcepd["worst"], fcepd["supply"], fcepd["static"]
    capacitance = worst["cycle_charge_pc"] * 1e-12 / VDD
    assert capacitance >= LOAD * 1e-12
    hand = capacitance * VDD * sweep.STATED_HZ + static["current_ua"] * 1e-6
    assert supply["current_ua"] * 1e-6 == pytest.approx(hand, rel=0.1)


def test_static_current_of_every_state_is_read_from_a_hold(fcepd):
    states = fcepd["static"]["states"]
    assert [s["state"] for s in states] == ["000", "001", "010", "011", "100", "101", "110", "111"]
    for state in states:
        assert 0 <= state["current_na"] < 100
        assert state["y"] == pytest.approx(0.0 if state["state"] == "111" else VDD, abs=0.1)


# MEMORY OF A LONG SESSION
def test_memory_stays_flat_over_200_points(tmp_path):
    (tmp_path / "rc.cir").write_text("rc\n.param r=1k\nv1 a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)\nr1 a b {r}\nc1 b 0 1p\n.end\n")
    with Session(tmp_path) as session:
        session.run(["source rc.cir"], "load")
        for k in range(200):
            session.transient([f"alterparam r={1 + k % 7}k"], 40, 0.05, ["v(a)", "v(b)"], f"point {k}")
        peak = session.close()
    grown = session.resident[-1] - session.resident[9]
    assert grown < 2048, f"{grown} kB more after 200 points than after 10"
    assert peak < 200 * 1024
