"""Characterisation: the tables, pin capacitance and leakage of each cell at each corner, and the views from them."""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import NabixError, library, libwriter, text_of, verilog
from .cellmodel import arcs_of, read_cell, side_states
from .locked import chosen_corners
from .decks import ESTIMATE_NS, SWING_LOAD, SWING_WINDOW_NS, Point, deck, edges, point_lines, swing_lines, timeline
from .grid import LOADS, SLEWS, TYPICAL_LOAD, TYPICAL_SLEW
from .leakage import at_level, leakage, level_text, output_levels, settled, tie_leakage
from .ngspice import read_points, run_deck

BUILD = Path("build")


def estimate_window(cell, corner, netlist, folder, log):
    """Each edge's window: 1.5 times the slowest settling at the largest slew and load, plus 1 ns."""
    points = [Point(pin, side, sense, max(SLEWS), max(LOADS[cell.drive]), ESTIMATE_NS) for pin, side, sense in arcs_of(cell)]
    control = [line for k, p in enumerate(points) for line in point_lines(cell, corner, p, k)]
    lines = run_deck(deck(cell, corner, netlist, control), folder, "estimate")
    path = folder / "estimate.sp"
    worst = 0.0
    for point, values in zip(points, read_points(lines, len(points), path)):
        t1, t2, _ = timeline(point)
        worst = max(worst, values["sa"] - t1 * 1e-9, values["sb"] - t2 * 1e-9)
    window = 1.5 * worst * 1e9 + 1.0
    log(f"{cell.name} {corner.name}: window {window:.1f} ns per edge")
    return window


def keep_slowest(entries, key, entry):
    """A table entry is that of the slowest side state."""
    if key not in entries or entry["delay"] > entries[key]["delay"]:
        entries[key] = entry


def keep_largest(capacitances, pin, value):
    """A pin's capacitance (rise, fall) is that of the side state that loads it most."""
    if pin not in capacitances or sum(value) > sum(capacitances[pin]):
        capacitances[pin] = value


def swing_capacitance(cell, corner, netlist, folder, levels):
    """Pin capacitance of a cell with a stated swing: one point per side state at the typical slew and 0.2 pF,
    the mean over the states. Its Liberty states no function, so a reader cannot tell the state in which the
    output switches and the pin takes its Miller charge. The output must pass its levels where it switches."""
    points = [Point(pin, side, sense or "holds", TYPICAL_SLEW, SWING_LOAD, SWING_WINDOW_NS)
              for pin in cell.inputs for side, sense in side_states(cell, pin)]
    control = [line for k, p in enumerate(points) for line in swing_lines(cell, corner, p, k)]
    path = folder / "swing.sp"
    values = read_points(run_deck(deck(cell, corner, netlist, control), folder, "swing"), len(points), path)
    charges = {}
    for point, got in zip(points, values):
        if point.sense != "holds":
            for label, edge in zip("ab", edges(point)):
                bit = int(edge == "rise")
                if not at_level(got[f"y{label}"], bit, corner, levels):
                    raise NabixError(f"{path}: {cell.output} is at {got[f'y{label}']:.3g} V at the end of a "
                                     f"{point.window:g} ns window, not {level_text(bit, corner, levels)} "
                                     f"(pin {point.pin}, side state {point.side}, {point.load} pF)")
        charges.setdefault(point.pin, []).append((-got["ca"] / corner.vdd * 1e12, got["cb"] / corner.vdd * 1e12))
    return {pin: tuple(sum(edge) / len(edge) for edge in zip(*found)) for pin, found in charges.items()}


def characterise(cell, corner, netlist, folder, log, levels=None):
    """Tables, pin capacitance and leakage of CELL at CORNER, from one ngspice session after a first estimate.

    A cell with LEVELS (highest 0, lowest 1 of its output) gets pin capacitance and leakage only."""
    result = {"cell": cell, "corner": corner, "arcs": {}, "capacitance": {}, "leakage": [], "levels": levels}
    if not cell.logic and not cell.constants:
        return result
    if not Path(netlist).is_file():
        raise NabixError(f"{netlist}: extracted netlist not found (signoff extract signoff/hvlib.toml {cell.name} writes it)")
    if cell.constants:
        result["leakage"] = [({}, tie_leakage(cell, corner, netlist, folder))]
        return result
    if levels:
        log(f"{cell.name} {corner.name}: levels of {cell.output} at {levels[0]:g} and {levels[1]:g} V, so capacitance "
            f"and leakage only")
        result["capacitance"] = swing_capacitance(cell, corner, netlist, folder, levels)
        result["leakage"], held = leakage(cell, corner, netlist, folder, log, levels)
        if held:
            result["held"] = held
        return result
    window = estimate_window(cell, corner, netlist, folder, log)

    points = [Point(pin, side, sense, slew, load, window) for pin, side, sense in arcs_of(cell)
              for slew in SLEWS for load in LOADS[cell.drive]]
    control = [line for k, p in enumerate(points) for line in point_lines(cell, corner, p, k)]
    total = len(points)

    def progress(line):
        words = line.split()
        if words[1] == "point":
            log(f"{cell.name} {corner.name}: point {int(words[2]) + 1} of {total}")

    path = folder / "tables.sp"
    lines = run_deck(deck(cell, corner, netlist, control), folder, "tables", progress)
    values = read_points(lines, total, path)

    # LEAKAGE PER INPUT STATE, WITH THE OUTPUT AT ITS RAIL
    result["leakage"], held = leakage(cell, corner, netlist, folder, log)
    if held:
        result["held"] = held
    leak_of = {tuple(sorted(s.items())): p for s, p in result["leakage"]}

    # TABLES, THE SLOWEST SIDE STATE AT EACH ENTRY
    vdd = corner.vdd
    for point, got in zip(points, values):
        first, second = edges(point)
        t1, t2, end = (value * 1e-9 for value in timeline(point))
        spans = {"a": (t1, t2), "b": (t2, end)}
        arc = result["arcs"].setdefault(point.pin, {"sense": cell.sense(point.pin), "entries": {}})
        for label, edge, pin_level in (("a", first, 1), ("b", second, 0)):
            rail = vdd if edge == "rise" else 0.0
            if not settled(got[f"y{label}"], rail, corner):
                raise NabixError(f"{path}: {cell.output} has not settled by the end of a {point.window:.1f} ns window "
                                 f"(pin {point.pin}, {point.slew} ns, {point.load} pF)")
            state = tuple(sorted({**point.side, point.pin: pin_level}.items()))
            start, stop = spans[label]
            energy = -got[f"q{label}"] * vdd - leak_of[state] * (stop - start)
            if edge == "rise":
                energy -= point.load * 1e-12 * vdd ** 2
            entry = {"delay": got[f"d{label}"] * 1e9, "slew": abs(got[f"hi{label}"] - got[f"lo{label}"]) * 1e9,
                     "energy": energy * 1e12}
            keep_slowest(arc["entries"], (edge, point.slew, point.load), entry)
        if point.slew == TYPICAL_SLEW and point.load == TYPICAL_LOAD[cell.drive]:
            keep_largest(result["capacitance"], point.pin, (-got["ca"] / vdd * 1e12, got["cb"] / vdd * 1e12))
    return result


def area(cell, build):
    """Width times height of the cell's LEF, as sign-off takes it."""
    path = Path(build) / "lef" / f"{cell}.lef"
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text_of(path), re.M)
    if not match:
        raise NabixError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def characterise_all(names, corner_names, root=".", build=None, jobs=1, log=print):
    """Every cell at every corner, JOBS ngspice sessions at once; returns {corner: [result per cell]}."""
    root = Path(root)
    build = Path(build) if build else root / BUILD
    cells = [read_cell(name, root) for name in names]
    tasks = [(cell, corner) for corner in chosen_corners(corner_names, root) for cell in cells]
    levels = {(cell.name, corner.name): output_levels(cell, corner, root) for cell, corner in tasks}

    def one(task):
        cell, corner = task
        netlist = (build / "extracted" / f"{cell.name}.spice").absolute()
        folder = build / "lib" / "run" / cell.name / corner.name
        result = characterise(cell, corner, netlist, folder, log, levels[(cell.name, corner.name)])
        result["area"] = area(cell.name, build)
        return result

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(one, tasks))
    return {c: [r for r in results if r["corner"].name == c] for c in corner_names}


# VIEWS: ONE LIBERTY PER CORNER, VERILOG MODELS WITH THE TYPICAL DELAYS
def library_name(corner):
    return f"nabix_hv_{corner}"


def specify_delays(result):
    """The Verilog delay of each arc: the typical-corner entry at the typical slew and the cell's typical load."""
    cell = result["cell"]
    if result.get("levels"):
        return {}
    key = (TYPICAL_SLEW, TYPICAL_LOAD[cell.drive])
    delays = {}
    for pin, arc in result["arcs"].items():
        rise, fall = arc["entries"].get(("rise", *key)), arc["entries"].get(("fall", *key))
        if rise is None or fall is None:
            raise NabixError(f"{cell.name}: no table entry at {key[0]} ns and {key[1]} pF for the specify delay of {pin}")
        delays[(pin, cell.output)] = (rise["delay"], fall["delay"])
    return delays


def count_runs(results):
    counts = {"transient": 0, "op": 0, "sessions": 0}
    for per_corner in results.values():
        for result in per_corner:
            cell = result["cell"]
            if cell.constants:
                counts["op"] += 1
                counts["sessions"] += 1
            if not cell.logic:
                continue
            arcs = len(arcs_of(cell))
            if result.get("levels"):
                counts["transient"] += len(cell.inputs) * 2 ** (len(cell.inputs) - 1)
                counts["sessions"] += 2
            else:
                counts["transient"] += arcs * (1 + len(SLEWS) * len(LOADS[cell.drive]))
                counts["sessions"] += 3
            counts["op"] += len(cell.states())
            if result.get("held"):
                counts["transient"] += 1
                counts["sessions"] += 1
    return counts


def build_views(names, corner_names, root=".", build=None, jobs=1, log=print):
    """Characterise NAMES and write build/lib/*.lib and build/verilog/*.v; returns the paths and run counts."""
    root = Path(root)
    build = Path(build) if build else root / BUILD
    results = characterise_all(names, corner_names, root, build, jobs, log)
    # a library of fewer than every cell lands apart, so that make views can never commit it as the library
    folder = build / "lib"
    if sorted(names) != library.cells(root):
        folder = folder / "part"
        log(f"nabix lib: not every cell, so the Liberty goes to {folder}")
    written = []
    for corner_name, per_corner in results.items():
        corner = per_corner[0]["corner"]
        source = f"the extracted netlists at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)"
        path = folder / f"{library_name(corner_name)}.lib"
        text = libwriter.library(library_name(corner_name), corner, per_corner, source)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    if "typ" not in results:
        log("nabix lib: no typ corner, so no Verilog models are written")
        return written, count_runs(results)
    for result in results["typ"]:
        name = result["cell"].name
        model = root / "cells" / name / f"{name}.v"
        text = verilog.with_specify(model, name, specify_delays(result), f"lib/{library_name('typ')}.lib")
        path = build / "verilog" / f"{name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written, count_runs(results)
