import pytest

from nabix.ranking import OWN, RAILS, own_swing, rail_to_rail, rank
from nabix.sweep import Toggle
from nabix.sweepout import compare_corners, compare_rounds, ranking_lines


def test_faster_rival_ranks_first_in_either_order():
    assert rank({"x4": (1e8, False), "fcepd": (2e8, False)}) == [(1, "fcepd"), (2, "x4")]
    assert rank({"fcepd": (2e8, False), "x4": (1e8, False)}) == [(1, "fcepd"), (2, "x4")]


def test_equal_rates_share_a_rank():
    assert rank({"a": (1e8, False), "b": (1e8, False), "c": (5e7, False)}) == [(1, "a"), (1, "b"), (3, "c")]


@pytest.mark.parametrize("figures", [{"top": (3e9, True), "found": (2.9e9, False), "none": (None, False)},
                                     {"none": (None, False), "found": (2.9e9, False), "top": (3e9, True)}])
def test_greater_than_the_bound_leads_and_no_rate_trails(figures):
    assert rank(figures) == [(1, "top"), (2, "found"), (3, "none")]


def entry(rails=None, own=None, low=0.0, high=2.5, greater=False):
    return {"rails": Toggle(rate_hz=rails, greater=greater, reason="" if rails else "misses at the lower bound 10 MHz"),
            "own": Toggle(rate_hz=own or rails), "own_low": low, "own_high": high}


# THE STUDY'S ANSWER: RAIL TO RAIL FIRST, OWN SWING BESIDE IT
@pytest.mark.parametrize("order", [("x4", "fcepd"), ("fcepd", "x4")])
def test_rail_to_rail_ranks_the_faster_first_in_either_order(order):
    toggles = {"x4": entry(4.77e8), "fcepd": entry(7.57e8)}
    ranked, others = rail_to_rail({name: toggles[name] for name in order})
    assert ranked == [(1, "fcepd"), (2, "x4")] and others == []


def test_rival_that_reaches_no_rail_is_listed_not_ranked():
    toggles = {"conv": entry(own=8.47e8, low=0.58, high=1.86), "fcepd": entry(7.57e8), "x1": entry(1.48e8)}
    ranked, others = rail_to_rail(toggles)
    assert ranked == [(1, "fcepd"), (2, "x1")]
    assert others == ["conv"]
    assert own_swing(toggles) == [(1, "conv"), (2, "fcepd"), (3, "x1")]
    lines = ranking_lines(toggles, 2.5)
    assert lines[0] == ("- Ranking by rail-to-rail toggle rate at 2.5 V: 1. fcepd (757 MHz), 2. x1 (148 MHz); not "
                        "ranked, because Y stops short of a rail or has no rate: conv (Y swings from 0.58 to 1.86 V).")
    assert lines[1].startswith("- By toggle rate at own swing at 2.5 V: 1. conv (847 MHz, 0.58 to 1.86 V), 2. fcepd")


def test_equal_rail_to_rail_rates_share_a_place():
    ranked, _ = rail_to_rail({"a": entry(5e8), "b": entry(5e8), "c": entry(4e8)})
    assert ranked == [(1, "a"), (1, "b"), (3, "c")]


@pytest.mark.parametrize("order", [("top", "found"), ("found", "top")])
def test_rate_greater_than_the_upper_bound_ranks_first(order):
    toggles = {"top": entry(3e9, greater=True), "found": entry(2.99e9)}
    ranked, _ = rail_to_rail({name: toggles[name] for name in order})
    assert ranked == [(1, "top"), (2, "found")]


def test_no_rival_on_the_rails_leaves_the_ranking_empty():
    toggles = {"conv": entry(own=8e8, low=0.6, high=1.9), "qc": entry(own=2e8, low=0.2, high=1.9)}
    assert rail_to_rail(toggles) == ([], ["conv", "qc"])
    assert "no rival reaches both rails; not ranked" in ranking_lines(toggles, 2.5)[0]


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
    assert f"ranking at typ, 2.5 V, {RAILS}: 1. fcepd, 2. x4 then 1. x4, 2. fcepd" in found
    assert f"ranking at typ, 2.5 V, {OWN}: 1. fcepd, 2. x4 then 1. x4, 2. fcepd" in found


def test_corners_that_rank_apart_are_named():
    assert compare_corners(rounds(1e8, 2e8), ["typ", "slow"], ["x4", "fcepd"]) == []
    found = compare_corners(rounds(1e8, 2e8, slow_x4=4e8), ["typ", "slow"], ["x4", "fcepd"])
    assert found == [f"at 2.5 V, {kind}, typ ranks 1. fcepd, 2. x4 and slow ranks 1. x4, 2. fcepd" for kind in (RAILS, OWN)]
