"""The shared parts' choice: Q1's and Q2's emitter counts for the three BiCMOS rivals alike.

The rule is the plan's (Circuits, the paragraph on shared parts): among the pairs where no HBT of any rival
peaks at more collector current per emitter than in the pair as drawn, the pair with the highest geometric
mean of the rivals' reported toggle rates at typ, 2.5 V and 0.2 pF."""

import math
from dataclasses import dataclass

from . import NabixError

NX_RANGE = range(1, 5)
HBTS = ("Q1", "Q2")


@dataclass
class Result:
    """One rival at one pair: its reported toggle rate with the search's last bracket, and its peaks."""
    rate_hz: float = None        # None: the search found no rate, and the reason says why
    ceiling_hz: float = None     # lowest frequency that missed; None where the rate is the upper bound
    greater: bool = False
    reason: str = ""
    tpd_ps: float = None
    peak_a: dict = None          # peak collector current by HBT name, over the delay points


@dataclass
class Pair:
    nx: tuple                    # (Q1, Q2)
    per_emitter_a: float         # the greatest peak collector current per emitter of any HBT of any rival
    worst: str                   # which rival and HBT that is
    mean_hz: float               # geometric mean of the rates; None where a rival has none
    mean_ceiling_hz: float       # the same of the searches' upper brackets; None where one has none
    admitted: bool = False
    reason: str = ""


def per_emitter(nx, result, rival):
    """The greatest peak current per emitter of RIVAL's HBTs at pair NX, with the HBT's name."""
    if not result.peak_a or any(name not in result.peak_a for name in HBTS):
        raise NabixError(f"pair {nx}: {rival} has no peak collector current of {' and '.join(HBTS)}")
    return max((result.peak_a[name] / count, f"{rival} {name}") for name, count in zip(HBTS, nx))


def geometric_mean(values):
    if any(v is None or v <= 0 for v in values):
        return None
    return math.exp(sum(math.log(v) for v in values) / len(values))


def judge(grid, rivals):
    """Each pair of GRID ({(q1, q2): {rival: Result}}) with its current per emitter and mean; a rival missing
    from a pair is an error, because a pair judged on fewer rivals is not the same rule."""
    pairs = {}
    for nx, results in sorted(grid.items()):
        missing = [r for r in rivals if r not in results or results[r] is None]
        if missing:
            raise NabixError(f"pair {nx}: no result for {', '.join(missing)}")
        current, worst = max(per_emitter(nx, results[r], r) for r in rivals)
        rates = [results[r].rate_hz for r in rivals]
        ceilings = [results[r].ceiling_hz if results[r].ceiling_hz is not None else results[r].rate_hz
                    for r in rivals]
        pairs[nx] = Pair(nx, current, worst, geometric_mean(rates), geometric_mean(ceilings))
    return pairs


def choose(grid, drawn, rivals):
    """The chosen pair and every pair judged. The bar is the drawn pair's own current per emitter, so a grid
    without the drawn pair cannot be judged; a pair where a rival has no rate is not admitted, and a drawn
    pair without a rate for every rival is an error."""
    if drawn not in grid:
        raise NabixError(f"the pair as drawn, {drawn}, is not in the grid, so there is no bar for the current")
    pairs = judge(grid, rivals)
    bar = pairs[drawn].per_emitter_a
    if pairs[drawn].mean_hz is None:
        lacking = [r for r in rivals if grid[drawn][r].rate_hz is None]
        raise NabixError(f"the pair as drawn, {drawn}, has no toggle rate for {', '.join(lacking)}")
    for pair in pairs.values():
        if pair.mean_hz is None:
            lacking = [r for r in rivals if grid[pair.nx][r].rate_hz is None]
            pair.reason = f"no toggle rate for {', '.join(lacking)}"
        elif pair.per_emitter_a > bar:
            pair.reason = f"{pair.worst} peaks at {pair.per_emitter_a * 1e3:.2f} mA per emitter"
        else:
            pair.admitted = True
    admitted = [p for p in pairs.values() if p.admitted]
    # the highest mean; on a tie the fewer emitters, then the lower Q1 count, so that the choice never rests
    # on the grid's order
    chosen = max(admitted, key=lambda p: (p.mean_hz, -sum(p.nx), -p.nx[0]))
    return chosen, pairs, bar
