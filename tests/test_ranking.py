import pytest

from nabix.sweep import Toggle
from nabix.sweepout import compare_corners, compare_rounds, rank, reported


def test_faster_rival_ranks_first_in_either_order():
    assert rank({"x4": (1e8, False), "fcepd": (2e8, False)}) == [(1, "fcepd"), (2, "x4")]
    assert rank({"fcepd": (2e8, False), "x4": (1e8, False)}) == [(1, "fcepd"), (2, "x4")]


def test_equal_rates_share_a_rank():
    assert rank({"a": (1e8, False), "b": (1e8, False), "c": (5e7, False)}) == [(1, "a"), (1, "b"), (3, "c")]


@pytest.mark.parametrize("figures", [{"top": (3e9, True), "found": (2.9e9, False), "none": (None, False)},
                                     {"none": (None, False), "found": (2.9e9, False), "top": (3e9, True)}])
def test_greater_than_the_bound_leads_and_no_rate_trails(figures):
    assert rank(figures) == [(1, "top"), (2, "found"), (3, "none")]


def test_rival_without_both_rails_reports_its_own_swing():
    rails, own = Toggle(reason="misses at the lower bound"), Toggle(rate_hz=2e8)
    assert reported({"rails": rails, "own": own}) == ("own swing", own)
    assert reported({"rails": Toggle(rate_hz=1e8), "own": own})[0] == "rails"


def rounds(x4_rate, fcepd_rate, slow_x4=None):
    def result(rate):
        return {"toggles": {2.5: {"rails": Toggle(rate_hz=rate), "own": Toggle(rate_hz=rate)}}}
    return {"typ": {"x4": result(x4_rate), "fcepd": result(fcepd_rate)},
            "slow": {"x4": result(slow_x4 or x4_rate / 2), "fcepd": result(fcepd_rate / 2)}}


def test_rerun_that_agrees_reports_nothing():
    assert compare_rounds(rounds(1e8, 2e8), rounds(1e8, 2e8), ["typ", "slow"], ["x4", "fcepd"]) == []


def test_rerun_that_differs_names_the_figure_and_the_ranking():
    found = compare_rounds(rounds(1e8, 2e8), rounds(3e8, 2e8), ["typ", "slow"], ["x4", "fcepd"])
    assert "x4 at typ, 2.5 V, rails: 100 MHz then 300 MHz" in found
    assert "ranking at typ, 2.5 V: 1. fcepd, 2. x4 then 1. x4, 2. fcepd" in found


def test_corners_that_rank_apart_are_named():
    assert compare_corners(rounds(1e8, 2e8), ["typ", "slow"], ["x4", "fcepd"]) == []
    found = compare_corners(rounds(1e8, 2e8, slow_x4=4e8), ["typ", "slow"], ["x4", "fcepd"])
    assert found == ["at 2.5 V, typ ranks 1. fcepd, 2. x4 and slow ranks 1. x4, 2. fcepd"]
