import re

import pytest
from liberty.parser import parse_liberty

from nabix import NabixError, locked, ngspice, parts, sweep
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
    corner = locked.corners(ROOT)["typ"]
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


# HELD INPUTS OF HV_AOI21_X2'S B: TYP, 2.5 V, 0.2 PF
def measured_deck(dut, corner, sides):
    """A deck of its own, one transient per side: B rises from the operating point, then falls, and ngspice's
    measure reads both delays."""
    window = sweep.WINDOW_NS
    rise_at, fall_at = 1.0, 1.0 + sweep.RAMP_NS + window
    stop = fall_at + sweep.RAMP_NS + window
    lines = [f"* second simulation of {dut.cell}'s B", sweep.models_of(corner), f".include {dut.netlist}",
             f"xdut a1 a2 b y vdd vss {dut.cell}", f"vvdd vdd 0 {VDD}", "vvss vss 0 0", f"cl y 0 {LOAD}p",
             ".param l1=0 l2=0", "va1 a1 0 {l1*%g}" % VDD, "va2 a2 0 {l2*%g}" % VDD,
             f"vb b 0 pwl(0 0 {rise_at}n 0 {rise_at + sweep.RAMP_NS:g}n {VDD} {fall_at:g}n {VDD} "
             f"{fall_at + sweep.RAMP_NS:g}n 0)", ".control", "set noaskquit"]
    half = VDD / 2
    for index, side in enumerate(sides):
        lines += [f"alterparam l1={side['A1']}", f"alterparam l2={side['A2']}", "reset",
                  f"tran 1p {stop:g}n 0 {sweep.MAX_STEP_NS:g}n",
                  f"meas tran hl trig v(b) val={half} rise=1 targ v(y) val={half} fall=1",
                  f"meas tran lh trig v(b) val={half} fall=1 targ v(y) val={half} rise=1",
                  f'echo "nabix point {index} hl=$&hl lh=$&lh"', "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def aoi21_b(tmp_path_factory):
    corner = locked.corners(ROOT)["typ"]
    dut = sweep.read_dut("hv_aoi21_x2", EXTRACTED / "hv_aoi21_x2.spice", ROOT)
    sides = sweep.sides(dut, "B")
    with Session(tmp_path_factory.mktemp("aoi21")) as session:
        bench = sweep.Bench(session, dut, sweep.models_of(corner), lambda text: None, "test")
        rows = [bench.delay_point("B", VDD, LOAD, side) for side in sides]
        session.close()
    folder = tmp_path_factory.mktemp("aoi21_measured")
    found = ngspice.read_results(ngspice.run_deck(measured_deck(dut, corner, sides), folder, "measured"), "point", len(sides),
                             folder / "measured.sp")
    return dut, rows, found


def test_slowest_side_of_b_is_a1_high_a2_low(aoi21_b):
    # With A1=1 and A2=0, MN0 joins N1 to Y, so Y carries N1's charge on both edges, and only MP1 of the
    # parallel pair feeds MP2; with A1=A2=0 both feed it, so Y rises fastest there.
    _, rows, _ = aoi21_b
    by_side = {row["side"]: row for row in rows}
    assert sweep.slowest(rows)["held"] == {"A1": 1, "A2": 0}
    assert by_side["A1=1 A2=0"]["tphl_ps"] > by_side["A1=0 A2=1"]["tphl_ps"]
    assert by_side["A1=1 A2=0"]["tplh_ps"] > by_side["A1=0 A2=1"]["tplh_ps"]

    # hand calculation: MP0, MP1 and MP2 are drawn alike, so the rise through MP2 and both of the pair takes
    # (R + R/2) / (R + R) = 0.75 of the rise through MP2 and one of them
    assert by_side["A1=0 A2=0"]["tplh_ps"] / by_side["A1=0 A2=1"]["tplh_ps"] == pytest.approx(0.75, abs=0.04)

    # B's fall of Y goes through MN2 alone under every side, so the three agree closely
    falls = [row["tphl_ps"] for row in rows]
    assert max(falls) < 1.03 * min(falls) and max(falls) < 0.5 * min(row["tplh_ps"] for row in rows)


def test_each_side_of_b_agrees_with_a_second_simulation(aoi21_b):
    _, rows, found = aoi21_b
    for row, measured in zip(rows, found):
        assert row["tphl_ps"] == pytest.approx(measured["hl"] * 1e12, rel=0.02), row["side"]
        assert row["tplh_ps"] == pytest.approx(measured["lh"] * 1e12, rel=0.02), row["side"]


def test_aoi21_point_takes_the_worst_side(aoi21_b):
    done = nabix(ROOT, "sweep", "hv_aoi21_x2", "--point", "--corners", "typ", "--load", "0.2p", "--vdd", "2.5")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    _, rows, _ = aoi21_b
    worst = sweep.slowest(rows)
    assert figures["no_transition"] == 0
    assert figures["tpd_ps"] >= worst["tpd_ps"] * 0.999
    assert "of 5 runs" in done.stderr


# SLOWEST INPUT OF HV_NOR4_X2: TYP, 2.5 V, 0.2 PF
def nor4_deck(corner, pin):
    """A deck of its own: PIN rises from the operating point with the other three inputs at 0 V, then falls, and
    ngspice's measure reads both delays."""
    window = sweep.WINDOW_NS
    rise_at, fall_at = 1.0, 1.0 + sweep.RAMP_NS + window
    stop = fall_at + sweep.RAMP_NS + window
    half = VDD / 2
    sources = [f"v{other} {other} 0 0" for other in "abcd" if other != pin.lower()]
    sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 {rise_at}n 0 {rise_at + sweep.RAMP_NS:g}n {VDD} "
                   f"{fall_at:g}n {VDD} {fall_at + sweep.RAMP_NS:g}n 0)")
    lines = ["* second simulation of hv_nor4_x2", sweep.models_of(corner), f".include {EXTRACTED / 'hv_nor4_x2.spice'}",
             "xdut a b c d y vdd vss hv_nor4_x2", f"vvdd vdd 0 {VDD}", "vvss vss 0 0", f"cl y 0 {LOAD}p", *sources,
             ".control", "set noaskquit", f"tran 1p {stop:g}n 0 {sweep.MAX_STEP_NS:g}n",
             f"meas tran hl trig v({pin.lower()}) val={half} rise=1 targ v(y) val={half} fall=1",
             f"meas tran lh trig v({pin.lower()}) val={half} fall=1 targ v(y) val={half} rise=1",
             'echo "nabix point 0 hl=$&hl lh=$&lh"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_nor4_point_agrees_with_a_second_simulation_of_its_slowest_input(tmp_path):
    done = nabix(ROOT, "sweep", "hv_nor4_x2", "--point", "--corners", "typ", "--load", "0.2p", "--vdd", "2.5")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    slowest = re.search(r"slowest (\w) with (.*) of (\d+) runs", done.stderr)
    assert figures["no_transition"] == 0 and slowest.group(3) == "4"

    # A's pMOS sits at VDD in both series chains, so its rise of Y charges every inner node of each chain
    pin = slowest.group(1)
    assert (pin, slowest.group(2)) == ("A", "B=0 C=0 D=0")
    measured = ngspice.read_results(ngspice.run_deck(nor4_deck(locked.corners(ROOT)["typ"], pin), tmp_path, "measured"), "point",
                                1, tmp_path / "measured.sp")[0]
    assert figures["tplh_ps"] == pytest.approx(measured["lh"] * 1e12, rel=0.02)
    assert figures["tphl_ps"] == pytest.approx(measured["hl"] * 1e12, rel=0.02)
    assert figures["tpd_ps"] == pytest.approx((figures["tplh_ps"] + figures["tphl_ps"]) / 2, rel=1e-4)


# THE FC-EPD AOI21 FROM ITS OPERATING POINT: WITHOUT THE HINT ON Y, NO SOLUTION AT 2.7 V
@pytest.mark.parametrize("vdd", [2.6, 2.7])
def test_fcepd_aoi21_starts_from_y_low(tmp_path, vdd):
    corner = locked.corners(ROOT)["typ"]
    dut = sweep.read_dut("bc_aoi21_fcepd", EXTRACTED / "bc_aoi21_fcepd.spice", ROOT)
    with Session(tmp_path) as session:
        bench = sweep.Bench(session, dut, sweep.models_of(corner), lambda text: None, "test")
        waves, _ = bench.delay_waves("A1", vdd, LOAD, {"A2": 1, "B": 0})
        session.close()
    assert waves["v(y)"][0] < 0.01 and bench.retried == []


# MEMORY OF A LONG SESSION
def test_peak_memory_is_ngspice_own_and_not_its_parent(tmp_path):
    (tmp_path / "rc.cir").write_text("rc\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    ballast = bytearray(300 * 1024 * 1024)
    ballast[::4096] = b"\x01" * len(ballast[::4096])
    with Session(tmp_path) as session:
        session.run(["source rc.cir"], "load")
        peak = session.close()
    assert len(ballast) and 0 < peak < 200 * 1024


def test_session_that_ends_before_its_memory_is_read_fails(tmp_path):
    session = Session(tmp_path)
    with pytest.raises(NabixError, match="ended before the run finished"):
        session.run(["quit"], "quitting")
    session.process.wait()
    with pytest.raises(NabixError, match="ended before its memory was read"):
        session.close()


def test_error_in_a_session_is_not_hidden_by_its_memory(tmp_path):
    with pytest.raises(NabixError, match="ended before the run finished"):
        with Session(tmp_path) as session:
            session.run(["quit"], "quitting")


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
