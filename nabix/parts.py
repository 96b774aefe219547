import csv
import math
from dataclasses import dataclass
from pathlib import Path

from . import NabixError, spice, text_of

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


# THE RUN'S FILE
COLUMNS = ["q1_nx", "q2_nx", "rival", "figure", "rate_mhz", "ceiling_mhz", "greater", "reason", "tpd_ps",
           "q1_ic_ma", "q2_ic_ma", "own_low_v", "own_high_v", "runs"]


def read_grid(path):
    """The run's CSV as the choice takes it, {(q1, q2): {rival: Result}}, and its first line, which names the
    run; a missing file, column or number is an error."""
    path = Path(path)
    text = text_of(path)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise NabixError(f"{path}: no first line naming the run")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or any(c not in rows[0] for c in COLUMNS):
        raise NabixError(f"{path}: not the shared parts' run (columns {', '.join(COLUMNS)})")
    grid = {}
    for number, row in enumerate(rows, 3):
        try:
            nx = (int(row["q1_nx"]), int(row["q2_nx"]))
            rate, ceiling = optional(row["rate_mhz"]), optional(row["ceiling_mhz"])
            result = Result(None if rate is None else rate * 1e6, None if ceiling is None else ceiling * 1e6,
                            row["greater"] == "1", row["reason"], optional(row["tpd_ps"]),
                            {"Q1": float(row["q1_ic_ma"]) * 1e-3, "Q2": float(row["q2_ic_ma"]) * 1e-3})
        except (TypeError, ValueError) as err:
            raise NabixError(f"{path}:{number}: cannot read the row ({err})") from None
        if row["rival"] in grid.get(nx, {}):
            raise NabixError(f"{path}:{number}: {row['rival']} at {nx} stands twice")
        grid.setdefault(nx, {})[row["rival"]] = result
    return grid, lines[0][2:].strip()


def optional(text):
    return None if text == "" else float(text)


# THE DRIVER IN AN EXTRACTED GATE
def grouped(devices, inputs, path):
    """Total width and the length of MOS devices by kind and nets, the fingers of an extracted netlist added
    up, and Nx of HBTs by nets; devices gated by INPUTS (the logic unit's) are left out."""
    mos, hbts = {}, {}
    for device in devices:
        nets = [n.upper() for n in device["nets"]]
        if "nx" in device:
            hbts[tuple(nets[:3])] = device["nx"]
            continue
        if nets[1] in inputs:
            continue
        key = (device["model"].lower(), nets[1], tuple(sorted((nets[0], nets[2]))), nets[3])
        width = round(device["w_um"] * device["m"] * 1000)
        length = round(device["l_um"] * 1000)
        total, known = mos.get(key, (0, length))
        if known != length:
            raise NabixError(f"{path}: {device['name']} has another length than the devices beside it")
        mos[key] = (total + width, length)
    return mos, hbts


def driver_in(netlist, cell, inputs, part):
    """The driver's devices in NETLIST (extracted CELL) against the part's CDL: a list of differences."""
    found = grouped(spice.read_devices(netlist, cell, extracted=True), {i.upper() for i in inputs}, netlist)
    wanted = grouped(spice.read_devices(part, Path(part).stem), set(), part)
    if not wanted[0] or not wanted[1]:
        raise NabixError(f"{part}: the part has no MOS devices or no HBTs")
    differences = []
    for index, kind in enumerate(("MOS", "HBT")):
        for key in sorted(set(found[index]) | set(wanted[index]), key=str):
            if found[index].get(key) != wanted[index].get(key):
                differences.append(f"{kind} {key}: {found[index].get(key)} in {Path(netlist).name}, "
                                   f"{wanted[index].get(key)} in {Path(part).name}")
    return differences
