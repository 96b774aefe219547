"""Y of a gate held after every arc on light loads, read from the runs of a light-load bench."""
import os
import sys
from pathlib import Path

import numpy as np

from . import NabixError, text_of
from .cellmodel import read_cell

# Y OF ONE GATE A LOAD, IN THE ORDER OF THE BENCH'S COLUMNS
LOADS = {"Y0": "0", "Y10": "10f", "Y20": "20f", "Y50": "50f", "Y200": "200f"}

# RUNS OF THE BENCH AND THE JUDGED WINDOW AT THE END OF EACH HOLD (S)
RUNS = {"light_fine.txt": 3e-9, "light_hold.txt": 100e-9}

LEAVE = 0.01        # an input has left its rail once it is this share of VDD away
SHORT = 0.9         # the last hold must last at least this share of the others on its rail
SETTLE = 1.5e-9     # the least time from an edge to the start of its hold's window (s)


def read_run(path, inputs):
    """Time, the inputs, VDD and Y of every load from one wrdata file, checked column by column."""
    path = Path(path)
    lines = text_of(path).splitlines()
    expected = ["time"] + [f"v({pin.lower()})" for pin in inputs] + ["v(vdd)"] + [f"v({y.lower()})" for y in LOADS]
    header = lines[0].split() if lines else []
    if [name.lower() for name in header] != expected:
        raise NabixError(f"{path}: columns {' '.join(header) or 'none'}, expected {' '.join(expected)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise NabixError(f"{path}: a line that is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(expected):
        raise NabixError(f"{path}: {len(lines) - 1} rows, not a table of {len(expected)} columns")
    if np.any(np.diff(table[:, 0]) <= 0) or not np.all(np.isfinite(table)):
        raise NabixError(f"{path}: time does not rise, or a value is not finite")
    columns = dict(zip(["time"] + list(inputs) + ["VDD"] + list(LOADS), table.T))
    return columns


def holds(run, inputs, vdd):
    """The holds of a run as (state, pin, start, end): the first from the time the supply reaches its rail,
    each other from the time its input PIN crosses VDD/2, and each to the last time point before the next
    input leaves its rail."""
    time = run["time"]
    powered = np.flatnonzero(np.abs(run["VDD"] - vdd) <= LEAVE * vdd)
    high = {pin: run[pin] > vdd / 2 for pin in inputs}
    crossings = sorted((time[k + 1], pin) for pin in inputs for k in np.flatnonzero(np.diff(high[pin].astype(int)))
                       if k + 1 > powered[0])
    if not crossings:
        raise NabixError("no input moves in the run")
    starts = [(time[powered[0]], None)] + crossings
    found = []
    for (start, pin), following in zip(starts, starts[1:] + [(None, None)]):
        at = np.searchsorted(time, start)
        if following[0] is None:
            end = time[-1]
        else:
            rail = vdd if high[following[1]][at] else 0.0
            off = np.abs(run[following[1]] - rail) > LEAVE * vdd
            on = np.flatnonzero((time > start) & ~off)
            away = np.flatnonzero((time > time[on[0]]) & off) if on.size else on
            if not away.size:
                raise NabixError(f"{following[1]} does not leave its rail before it crosses VDD/2")
            end = time[away[0] - 1]
        found.append(({p: int(high[p][at]) for p in inputs}, pin, start, end))
    return found


def arcs(cell, name, found):
    """The arcs that the holds take, as (pin, side state, Y after the edge)."""
    taken = set()
    for (before, _, _, _), (after, pin, _, _) in zip(found, found[1:]):
        moved = [p for p in cell.inputs if before[p] != after[p]]
        if moved != [pin]:
            raise NabixError(f"{name}: more than one input moves into {state_text(cell, after)}")
        side = tuple((p, after[p]) for p in cell.inputs if p != pin)
        if cell.value(before) != cell.value(after):
            taken.add((pin, side, cell.value(after)))
    return taken


def state_text(cell, state):
    return f"{' '.join(cell.inputs)} = {''.join(str(state[p]) for p in cell.inputs)}"


def judge(cell, name, run, window):
    """Each load's largest peak-to-peak of Y over the last WINDOW of a hold, and its largest distance from
    the state's rail at the end of a hold, with the hold where each was found."""
    vdd = float(run["VDD"][-1])
    if vdd <= 0 or np.ptp(run["VDD"][np.searchsorted(run["time"], run["time"][-1] / 2):]) > LEAVE * vdd:
        raise NabixError(f"{name}: VDD ends at {vdd:g} V, or does not stay there through the second half of the run")
    found = holds(run, cell.inputs, vdd)
    taken = arcs(cell, name, found)
    for pin in cell.inputs:
        for side, _ in cell.sides(pin):
            for y in (0, 1):
                if (pin, tuple((p, side[p]) for p in cell.inputs if p != pin), y) not in taken:
                    others = " ".join(f"{p}={side[p]}" for p in cell.inputs if p != pin)
                    raise NabixError(f"{name}: no hold after {pin} takes Y {'high' if y else 'low'} with {others}")

    # THE LAST HOLD AGAINST THE OTHERS ON ITS RAIL, AND ROOM BEFORE EACH WINDOW
    state, _, start, end = found[-1]
    others = [e - s for held, _, s, e in found[1:-1] if cell.value(held) == cell.value(state)]
    if not others or end - start < SHORT * max(others):
        raise NabixError(f"{name}: the run ends {(end - start) * 1e9:.3g} ns into its last hold")
    for index, (_, _, start, end) in enumerate(found[1:], 1):
        if end - start < window + SETTLE:
            raise NabixError(f"{name}: hold {index} lasts {(end - start) * 1e9:.3g} ns, less than its window "
                             f"and {SETTLE * 1e9:g} ns before it")

    figures = {}
    time = run["time"]
    for y in LOADS:
        worst_ringing = worst_level = None
        for index, (state, _, start, end) in enumerate(found[1:], 1):
            inside = (time >= end - window) & (time <= end)
            if np.count_nonzero(inside) < 2:
                raise NabixError(f"{name}: hold {index} has fewer than two points in its window")
            ringing = float(np.ptp(run[y][inside]))
            final = float(np.interp(end, time, run[y]))
            level = abs((vdd if cell.value(state) else 0.0) - final) / vdd
            where = f"{name} hold {index} ({state_text(cell, state)})"
            if worst_ringing is None or ringing > worst_ringing[0]:
                worst_ringing = (ringing, where)
            if worst_level is None or level > worst_level[0]:
                worst_level = (level, where)
        figures[y] = (worst_ringing, worst_level)
    return figures


def measure(cell, folder):
    """The worst over both runs of every load, and of all loads."""
    every = {y: [] for y in LOADS}
    for name, window in RUNS.items():
        figures = judge(cell, name, read_run(Path(folder) / name, cell.inputs), window)
        for y, pair in figures.items():
            every[y].append(pair)
    result = {}
    for y, pairs in every.items():
        result[y] = (max((ringing for ringing, _ in pairs), key=lambda item: item[0]),
                     max((level for _, level in pairs), key=lambda item: item[0]))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m nabix.light CELL (in a light-load bench's post, with SIGNOFF_DIR set)",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise NabixError("SIGNOFF_DIR is not set")
        cell = read_cell(argv[0], ".")
        result = measure(cell, folder)
    except NabixError as err:
        print(f"nabix light: {err}", file=sys.stderr)
        return 1

    for y, ((ringing, ringing_at), (level, level_at)) in result.items():
        load = LOADS[y]
        print(f"ringing_{load}_mv = {ringing * 1e3:.6g}")
        print(f"level_{load}_pct = {level * 1e2:.6g}")
        print(f"nabix light: {load} on Y, worst ringing in {ringing_at}, worst level in {level_at}")
    print(f"worst_ringing_mv = {max(r[0][0] for r in result.values()) * 1e3:.6g}")
    print(f"worst_level_pct = {max(r[1][0] for r in result.values()) * 1e2:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
