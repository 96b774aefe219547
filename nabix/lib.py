"""Characterisation: the tables, pin capacitance and leakage of each cell at each corner, and the views from them."""
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import NabixError, Unsettled, library, libwriter, text_of, verilog
from .cellmodel import arcs_of, read_cell, side_states
from .decks import SWING_LOAD, SWING_WINDOW_NS, Point, Settings, deck, edges, point_lines, swing_lines, timeline
from .grid import LOADS, SLEWS, TYPICAL_LOAD, TYPICAL_SLEW
from .leakage import at_level, leakage, level_text, output_levels, settled, tie_leakage
from .locked import chosen_corners
from .ngspice import RETRY_OPTION, parse_values, read_points, run_deck

BUILD = Path("build")

# THE TABLES' RUNS: THE SETTING THAT THE TOLERANCE STUDY KEPT (doc/library.rst, "Tolerance of the tables")
KEPT = Settings()
# THE STUDY'S REFERENCE: RELTOL 1E-5 WITH TRTOL 1 STOPS ON Q2 OF THE FC-EPD BLOCKS (TIMESTEP TOO SMALL), TRTOL 3 RUNS
REFERENCE = Settings(options="method=gear reltol=1e-5 trtol=3", max_step_ns=0.1, estimate_ns=40.0, charge="node")
MARGIN = 1.5                   # a window is 1.5 times the estimated settling plus 1 ns
MARGIN_NS = 1.0


def session(tally, text, folder, name, progress=None, log=None, partial=False):
    """One ngspice session, its wall time and its transients added to TALLY; a rerun counts twice."""
    started = time.monotonic()
    lines = run_deck(text, folder, name, progress, log, partial)
    retried = any(line.startswith("nabix retried ") for line in lines)
    tally["seconds"] += time.monotonic() - started
    tally["sessions"] += 1 + retried
    tally["retried"] += retried
    tally["transient"] += text.count("\ntran ") * (1 + retried)
    return lines


def point_session(tally, cell, corner, netlist, points, settings, folder, name, progress=None, log=None):
    """The transients of POINTS in one session, their values in order. A transient that stops on a timestep too
    small runs again in a session of its own points with RETRY_OPTION; anything else that fails stops the run."""
    charges = settings.charge == "node"

    def text_of_points(indices, options):
        control = [line for k in indices for line in point_lines(cell, corner, points[k], k, settings.max_step_ns,
                                                                  settings.alter, charges)]
        return deck(cell, corner, netlist, control, options, charges)

    path = folder / f"{name}.sp"
    lines = session(tally, text_of_points(range(len(points)), settings.options), folder, name, progress, log, True)
    if lines[-1] != f"nabix stopped {name}":
        return read_points(lines, len(points), path)
    values, stopped = {}, []
    for line in lines[:-1]:
        words = line.split()
        if len(words) > 2 and words[1] == "point":
            try:
                values[int(words[2])] = parse_values(line, path)
            except NabixError:
                stopped.append(int(words[2]))
    if not stopped:
        raise NabixError(f"{path}: ngspice stopped on a timestep too small, but every point has its values; see "
                         f"{folder / name}.log")
    if log:
        log(f"{cell.name} {corner.name}: {len(stopped)} of {len(points)} points of {path} stopped on a timestep too "
            f"small, so they run again with {RETRY_OPTION}")
    retried = session(tally, text_of_points(stopped, f"{settings.options} {RETRY_OPTION}"), folder, f"{name}.retry")
    for line in retried:
        words = line.split()
        if len(words) > 2 and words[1] == "point":
            values[int(words[2])] = parse_values(line, folder / f"{name}.retry.sp")
    tally["retried"] += 1
    missing = [k for k in range(len(points)) if k not in values]
    if missing:
        raise NabixError(f"{path}: no result for point {missing[0]} of {len(points)}")
    return [values[k] for k in range(len(points))]


def new_tally():
    return {"transient": 0, "op": 0, "sessions": 0, "seconds": 0.0, "retried": 0}


def settling(point, values):
    """The later of the two edges' settling times of a point, in seconds after its input edge starts."""
    t1, t2, _ = timeline(point)
    return max(values["sa"] - t1 * 1e-9, values["sb"] - t2 * 1e-9)


def window_at(load, low, high, loads):
    """The window at LOAD from the settling at the smallest (LOW) and largest (HIGH) load, interpolated in the
    load; a settling that does not grow with the load holds at LOW."""
    share = (load - loads[0]) / (loads[-1] - loads[0])
    return MARGIN * (low + max(0.0, high - low) * share) + MARGIN_NS


def estimate(cell, corner, netlist, folder, log, settings, tally):
    """The first estimate: the windows of every table point, and the estimate points that stand as table
    entries, as {(arc index, slew, load): (point, values)}."""
    arcs = arcs_of(cell)
    loads = LOADS[cell.drive]
    wanted = [loads[-1]] if settings.windows == "cell" else [loads[0], loads[-1]]
    charges = settings.charge == "node"

    def run(window):
        points = [Point(pin, side, sense, max(SLEWS), load, window) for pin, side, sense in arcs for load in wanted]
        return points, point_session(tally, cell, corner, netlist, points, settings, folder, "estimate", log=log)

    try:
        points, values = run(settings.estimate_ns)
    except NabixError as err:
        if settings.retry_ns <= settings.estimate_ns:
            raise
        log(f"{cell.name} {corner.name}: the estimate with {settings.estimate_ns:g} ns windows stopped ({err}), so it "
            f"runs again with {settings.retry_ns:g} ns")
        points, values = run(settings.retry_ns)
    found = {}
    for k, (point, got) in enumerate(zip(points, values)):
        found[(k // len(wanted), point.slew, point.load)] = (point, got)
    if settings.windows == "cell":
        # in this order of operations, so that the window is the one of the Liberty as committed to the last bit
        worst = max(settling(point, got) for point, got in found.values())
        window = MARGIN * worst * 1e9 + MARGIN_NS
        log(f"{cell.name} {corner.name}: window {window:.1f} ns per edge")
        return ({(k, slew, load): window for k in range(len(arcs)) for slew in SLEWS for load in loads},
                found if settings.reuse else {})
    windows = {}
    for k in range(len(arcs)):
        low = settling(*found[(k, max(SLEWS), loads[0])]) * 1e9
        high = settling(*found[(k, max(SLEWS), loads[-1])]) * 1e9
        windows.update({(k, slew, load): window_at(load, low, high, loads) for slew in SLEWS for load in loads})
    spans = sorted(windows.values())
    log(f"{cell.name} {corner.name}: windows {spans[0]:.1f} to {spans[-1]:.1f} ns per edge")
    return windows, found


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


class Characterisation:
    """One cell at one corner: the first sessions (estimate, leakage, or all of a cell without tables), then the
    session of its table points, which may run on any core, then the tables from what they measured."""

    def __init__(self, cell, corner, netlist, folder, log, levels=None, settings=KEPT):
        self.cell, self.corner, self.netlist, self.folder, self.log = cell, corner, Path(netlist), Path(folder), log
        self.levels, self.settings = levels, settings
        self.result = {"cell": cell, "corner": corner, "arcs": {}, "capacitance": {}, "leakage": [], "levels": levels,
                       "runs": new_tally()}
        self.points, self.values, self.decks = [], {}, {}
        self.to_run = []               # the points that the table session runs; the others came with the estimate

    @property
    def tally(self):
        return self.result["runs"]

    def leak(self, levels=None):
        reruns = []
        # an HBT block is held through its states whatever its solves found, because a light load can make its
        # output ring where the solve and the tables' windows see it settled (bc_nand3_fcepd at slow_3v3)
        block = self.cell.name.startswith("bc_")
        self.result["leakage"], held = leakage(self.cell, self.corner, self.netlist, self.folder, self.log, levels,
                                               reruns, hold=block)
        self.tally["op"] += len(self.cell.states())
        self.tally["sessions"] += 1 + len(reruns)
        self.tally["retried"] += len(reruns)
        if held:
            self.result["held"] = held
        if held or block:
            self.tally["transient"] += 1
            self.tally["sessions"] += 1

    def start(self):
        """The first sessions; a cell without tables is done after them."""
        cell, corner, netlist, folder = self.cell, self.corner, self.netlist, self.folder
        if not cell.logic and not cell.constants:
            return self
        if not netlist.is_file():
            raise NabixError(f"{netlist}: extracted netlist not found (signoff extract signoff/hvlib.toml {cell.name} writes it)")
        started = time.monotonic()
        if cell.constants:
            self.result["leakage"] = [({}, tie_leakage(cell, corner, netlist, folder))]
            self.tally.update(op=1, sessions=1, seconds=time.monotonic() - started)
            return self
        if self.levels:
            self.log(f"{cell.name} {corner.name}: levels of {cell.output} at {self.levels[0]:g} and {self.levels[1]:g} V, "
                     "so capacitance and leakage only")
            self.result["capacitance"] = swing_capacitance(cell, corner, netlist, folder, self.levels)
            points = len([s for pin in cell.inputs for s in side_states(cell, pin)])
            self.tally.update(transient=points, sessions=1)
            self.leak(self.levels)
            self.tally["seconds"] = time.monotonic() - started
            return self
        windows, reused = estimate(cell, corner, netlist, folder, self.log, self.settings, self.tally)
        # one session for every table point of the cell and corner, as the Liberty as committed was run
        for k, (pin, side, sense) in enumerate(arcs_of(cell)):
            for slew in SLEWS:
                for load in LOADS[cell.drive]:
                    if (k, slew, load) in reused:
                        point, got = reused[(k, slew, load)]
                        self.values[len(self.points)] = got
                        self.decks[len(self.points)] = folder / "estimate.sp"
                    else:
                        point = Point(pin, side, sense, slew, load, windows[(k, slew, load)])
                        self.to_run.append(len(self.points))
                    self.points.append(point)
        leak_started = time.monotonic()
        self.leak()
        self.tally["seconds"] += time.monotonic() - leak_started
        return self

    def run_tables(self):
        """The table points that the estimate did not run, in one session."""
        if not self.to_run:
            return
        total = len(self.to_run)

        def progress(line):
            words = line.split()
            if words[1] == "point":
                self.log(f"{self.cell.name} {self.corner.name}: point {int(words[2]) + 1} of {total}")

        found = point_session(self.tally, self.cell, self.corner, self.netlist, [self.points[k] for k in self.to_run],
                              self.settings, self.folder, "tables", progress, self.log)
        for index, got in zip(self.to_run, found):
            self.values[index] = got
            self.decks[index] = self.folder / "tables.sp"

    def finish(self):
        """The tables from every point's values: the slowest side state at each entry, the pin capacitance at the
        typical slew and load."""
        if not self.points:
            return self.result
        cell, corner, result = self.cell, self.corner, self.result
        leak_of = {tuple(sorted(s.items())): p for s, p in result["leakage"]}
        vdd = corner.vdd
        for index, point in enumerate(self.points):
            got = self.values[index]
            path = self.decks[index]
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


def characterise(cell, corner, netlist, folder, log, levels=None, settings=KEPT):
    """Tables, pin capacitance and leakage of CELL at CORNER, one session after another.

    A cell with LEVELS (highest 0, lowest 1 of its output) gets pin capacitance and leakage only."""
    job = Characterisation(cell, corner, netlist, folder, log, levels, settings).start()
    job.run_tables()
    return job.finish()


def area(cell, build):
    """Width times height of the cell's LEF, as sign-off takes it."""
    path = Path(build) / "lef" / f"{cell}.lef"
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text_of(path), re.M)
    if not match:
        raise NabixError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def longest_first(jobs):
    """The started characterisations JOBS that have a table session, the longest first: its points times the
    seconds per transient of the cell's first sessions."""
    return sorted([job for job in jobs if job.to_run],
                  key=lambda job: len(job.to_run) * job.tally["seconds"] / max(1, job.tally["transient"]), reverse=True)


def characterise_all(names, corner_names, root=".", build=None, jobs=1, log=print, settings=KEPT, findings=None):
    """Every cell at every corner, JOBS ngspice sessions at once; returns {corner: [result per cell]}. A cell whose
    output does not settle at a corner is left out there, with the finding in FINDINGS[corner][cell]; without
    FINDINGS, such a cell fails the run.

    The first sessions of every cell run first, the HBT blocks' first; then every cell's table session, the
    longest first by the estimate's time per point, so that no core waits on the last block's tables."""
    root = Path(root)
    build = Path(build) if build else root / BUILD
    cells = [read_cell(name, root) for name in names]
    tasks = [(cell, corner) for corner in chosen_corners(corner_names, root) for cell in cells]
    levels = {(cell.name, corner.name): output_levels(cell, corner, root) for cell, corner in tasks}
    jobs_of = [Characterisation(cell, corner, (build / "extracted" / f"{cell.name}.spice").absolute(),
                                build / "lib" / "run" / cell.name / corner.name, log, levels[(cell.name, corner.name)],
                                settings) for cell, corner in tasks]
    first = sorted(jobs_of, key=lambda job: (not job.cell.name.startswith("bc_"), -len(job.cell.inputs)))
    left_out = {}

    def start(job):
        try:
            job.start()
        except Unsettled as finding:
            # a measured finding, not a failed run: the cell's output rings at this corner
            left_out[(job.cell.name, job.corner.name)] = str(finding)
            log(f"nabix lib: {job.cell.name} is left out of the {job.corner.name} Liberty, because {finding}")

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        list(pool.map(start, first))
        kept = [job for job in jobs_of if (job.cell.name, job.corner.name) not in left_out]
        list(pool.map(Characterisation.run_tables, longest_first(kept)))
    results = []
    for job in kept:
        result = job.finish()
        result["area"] = area(job.cell.name, build)
        results.append(result)
    if left_out and findings is None:
        raise Unsettled("; ".join(left_out.values()))
    for (cell, corner), finding in left_out.items():
        findings.setdefault(corner, {})[cell] = finding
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
    """Transients, operating points, sessions and their seconds on one core, over every cell and corner."""
    counts = {"transient": 0, "op": 0, "sessions": 0, "seconds": 0.0, "retried": 0}
    for per_corner in results.values():
        for result in per_corner:
            for key in counts:
                counts[key] += result.get("runs", {}).get(key, 0)
    return counts


def build_views(names, corner_names, root=".", build=None, jobs=1, log=print, settings=KEPT):
    """Characterise NAMES and write build/lib/*.lib and build/verilog/*.v; returns the paths and run counts."""
    root = Path(root)
    build = Path(build) if build else root / BUILD
    findings = {}
    results = characterise_all(names, corner_names, root, build, jobs, log, settings, findings)
    # a library of fewer than every cell lands apart, so that make views can never commit it as the library
    folder = build / "lib"
    if sorted(names) != library.cells(root):
        folder = folder / "part"
        log(f"nabix lib: not every cell, so the Liberty goes to {folder}")
    written = []
    known = {corner.name: corner for corner in chosen_corners(corner_names, root)}
    for corner_name, per_corner in results.items():
        corner = known[corner_name]
        source = f"the extracted netlists at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)"
        path = folder / f"{library_name(corner_name)}.lib"
        text = libwriter.library(library_name(corner_name), corner, per_corner, source, findings.get(corner_name))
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
