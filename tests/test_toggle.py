import pytest

from nabix import NabixError
from nabix.sweep import LOWER_HZ, UPPER_HZ, Dut, Toggle, estimate, figures_of, name_the_swing, search


def oracle(limit, asked=None):
    """A cell that settles at every frequency up to LIMIT."""
    def passes(frequency):
        if asked is not None:
            asked.append(frequency)
        return (frequency <= limit, "" if frequency <= limit else f"misses at {frequency:g}")
    return passes


# BOUNDS
def test_rate_just_past_the_upper_bound_is_greater_than_it():
    result = search(oracle(UPPER_HZ * 1.01), LOWER_HZ, UPPER_HZ)
    assert result.greater and result.rate_hz == UPPER_HZ and result.runs == 2


def test_rate_just_below_the_upper_bound_is_found():
    limit = UPPER_HZ * 0.99
    result = search(oracle(limit), LOWER_HZ, UPPER_HZ, estimate=UPPER_HZ * 0.9)
    assert not result.greater
    assert result.rate_hz <= limit < result.ceiling_hz <= UPPER_HZ


def test_rate_just_above_the_lower_bound_is_found():
    limit = LOWER_HZ * 1.01
    result = search(oracle(limit), LOWER_HZ, UPPER_HZ, estimate=LOWER_HZ * 1.5)
    assert LOWER_HZ <= result.rate_hz <= limit < result.ceiling_hz


def test_rate_just_below_the_lower_bound_is_none_with_a_reason():
    result = search(oracle(LOWER_HZ * 0.99), LOWER_HZ, UPPER_HZ)
    assert result.rate_hz is None and result.runs == 1
    assert "lower bound 10 MHz" in result.reason and "misses at" in result.reason


# BRACKET AND BISECTION
def test_bracket_starts_from_the_estimate():
    asked = []
    result = search(oracle(123e6, asked), LOWER_HZ, UPPER_HZ, estimate=130e6)
    assert asked[:4] == [LOWER_HZ, UPPER_HZ, 65e6, 260e6]
    assert result.runs == 10 and len(asked) == 10
    assert result.rate_hz <= 123e6 < result.ceiling_hz
    assert result.ceiling_hz / result.rate_hz < 1.03


@pytest.mark.parametrize("guess", [12e6, 2e9])
def test_estimate_far_off_still_brackets_the_rate(guess):
    result = search(oracle(123e6), LOWER_HZ, UPPER_HZ, estimate=guess)
    assert result.rate_hz <= 123e6 < result.ceiling_hz


# A FAILED RUN
def test_run_that_fails_to_converge_is_an_error():
    def passes(frequency):
        if frequency > 1e8:
            raise NabixError("toggle of C at 2.5 V: ngspice failed (timestep too small)")
        return True, ""

    with pytest.raises(NabixError, match="timestep too small"):
        search(passes, LOWER_HZ, UPPER_HZ, estimate=130e6)


# SINGLE-EDGE ESTIMATE
def test_estimate_takes_the_slower_edge_in_either_order():
    assert estimate(1.0, 3.0) == pytest.approx(1e9 / 6.0)
    assert estimate(3.0, 1.0) == pytest.approx(1e9 / 6.0)


def test_estimate_without_a_settled_edge_is_none():
    assert estimate(None, 1.0) is None and estimate(1.0, None) is None


# A RUN THAT NGSPICE STOPS
class Stalling:
    """A session whose first FAILS transients stop with ngspice's timestep error."""

    def __init__(self, fails):
        self.fails, self.steps = fails, []

    def transient(self, setup, stop_ns, step_ns, vectors, what, uic=False):
        self.steps.append(step_ns)
        if len(self.steps) <= self.fails:
            raise NabixError(f"{what}: ngspice failed (Timestep too small)")
        return {"time": [0.0]}


def bench(fails):
    from nabix.sweep import Bench, Dut
    found = Bench(Stalling(fails), Dut("t", ["A", "Y", "VDD", "VSS"], ["A"], "Y", None), "", lambda text: None, "t")
    return found


def test_stopped_run_runs_once_more_with_a_smaller_step():
    found = bench(1)
    assert found.transient({}, 10, 0.2, "toggle") == {"time": [0.0]}
    assert found.session.steps == [0.2, pytest.approx(0.2 * 0.578)]
    assert found.retried == ["toggle"] and found.runs == 2


def test_run_stopped_twice_runs_a_third_time_with_a_smaller_step_still():
    found = bench(2)
    assert found.transient({}, 10, 0.2, "toggle") == {"time": [0.0]}
    assert found.session.steps == [0.2, pytest.approx(0.2 * 0.578), pytest.approx(0.2 * 0.334)]
    assert found.retried == ["toggle"] and found.runs == 3


def test_run_stopped_three_times_is_an_error():
    found = bench(3)
    with pytest.raises(NabixError, match="run again with a largest step of 0.0668 ns: ngspice failed"):
        found.transient({}, 10, 0.2, "toggle")
    assert len(found.session.steps) == 3 and found.runs == 3


# THE RAILS' NONE NAMES THE SWING
@pytest.mark.parametrize("low, high, named", [
    (0.58, 1.86, True),          # conv at 2.5 V
    (0.0, 2.24, True),           # high just short of 0.9 VDD
    (0.26, 2.5, True),           # low just past 0.1 VDD
    (0.0, 2.25, False),          # both levels within the rails' bands
])
def test_none_at_the_rails_names_a_swing_short_of_them(low, high, named):
    toggle = Toggle(reason="misses at the lower bound 10 MHz: Y is 1.905 V at 251.000 ns")
    name_the_swing(toggle, low, high, 2.5)
    assert toggle.reason.startswith(f"Y swings from {low:.2f} to {high:.2f} V") == named
    assert toggle.reason.endswith("misses at the lower bound 10 MHz: Y is 1.905 V at 251.000 ns")


def test_a_rate_at_the_rails_keeps_no_reason():
    toggle = Toggle(rate_hz=500e6)
    name_the_swing(toggle, 0.58, 1.86, 2.5)
    assert toggle.reason == ""


# OWN LEVELS OF A POINT: THE HIGHEST LOW AND THE LOWEST HIGH OVER THE INPUTS
def point_rows(levels):
    return [{"pin": pin, "tplh_ps": 100.0 + k, "tphl_ps": 100.0, "tpd_ps": 100.0 + k / 2, "own_low": low,
             "own_high": high, "hbt": {}, "over": []} for k, (pin, (low, high)) in enumerate(zip("ABC", levels))]


@pytest.mark.parametrize("levels", [
    [(0.55, 1.90), (0.58, 1.86), (0.57, 1.88)],
    [(0.57, 1.88), (0.58, 1.86), (0.55, 1.90)],
    [(0.58, 1.86), (0.55, 1.90), (0.57, 1.88)],
])
def test_point_takes_the_worst_own_level_of_any_input(levels):
    dut = Dut("bc_nand3_conv", ["A", "B", "C", "Y", "VDD", "VSS"], ["A", "B", "C"], "Y", "unused.spice")
    figures = figures_of(dut, point_rows(levels))
    assert figures["own_low_mv"] == pytest.approx(580.0) and figures["own_high_mv"] == pytest.approx(1860.0)


# ONE POINT OVER EVERY SIDE: THE WORST RUN OF ANY INPUT UNDER ANY ASSIGNMENT
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_point_takes_the_slowest_side_of_any_input(order):
    dut = Dut("hv_aoi21_x2", ["A1", "A2", "B", "Y", "VDD", "VSS"], ["A1", "A2", "B"], "Y", "unused.spice")
    runs = [("B", "A1=0 A2=0", 300.0, 0.01, 2.5), ("B", "A1=1 A2=0", 420.0, 0.03, 2.45),
            ("A1", "A2=1 B=0", 380.0, 0.02, 2.48)]
    rows = [{"pin": pin, "side": side, "tplh_ps": tpd * 1.4, "tphl_ps": tpd * 0.6, "tpd_ps": tpd, "own_low": low,
             "own_high": high, "hbt": {}, "over": []} for pin, side, tpd, low, high in (runs[k] for k in order)]
    figures = figures_of(dut, rows)
    assert figures["tpd_ps"] == 420.0 and figures["tplh_ps"] == pytest.approx(588.0)
    assert figures["own_low_mv"] == pytest.approx(30.0) and figures["own_high_mv"] == pytest.approx(2450.0)
