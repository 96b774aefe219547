"""Tolerance study of the tables' runs: every candidate setting of nabix lib against a tight reference.

One CMOS cell (hv_nand3_x4) and one BiCMOS block (bc_aoi21_fcepd) are characterised at typ and slow on their
extracted netlists with each setting in turn, one ngspice session at a time in each worker. Every delay, slew,
internal energy and pin capacitance entry is compared with the reference run's. A delay or slew may be 1% or
1 ps from the reference, whichever is larger; an energy or a capacitance 1%. The setting kept is the fastest
whose every entry of both cells at both corners is within that bound, or no further from the reference than
the setting before the study is, where that is further.

    benches/tolerance.py            run every setting (runs already made are read again), write the table
    benches/tolerance.py --table    write doc/tolerance.rst again from reports/tolerance.csv
"""
import csv
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nabix import NabixError, lib  # noqa: E402
from nabix.cellmodel import read_cell  # noqa: E402
from nabix.decks import Settings  # noqa: E402
from nabix.leakage import output_levels  # noqa: E402
from nabix.locked import corners  # noqa: E402

RUNS = ROOT / "build" / "tolerance"
CSV = ROOT / "reports" / "tolerance.csv"
TABLE = ROOT / "doc" / "tolerance.rst"
CELLS = ["hv_nand3_x4", "bc_aoi21_fcepd"]
CORNERS = ["typ", "slow"]
JOBS = 4
SHARE = 0.01                   # of the reference entry
FLOOR_PS = 1.0                 # a delay or slew may also be 1 ps off
TIMES = ("delay", "slew")
KINDS = ("delay", "slew", "energy", "capacitance")

BEFORE = Settings()
CANDIDATES = {
    "reference": lib.REFERENCE,
    "before": BEFORE,
    "windows": Settings(windows="load", estimate_ns=40.0),
    "windows, trtol 2": Settings(options="method=gear reltol=1e-4 trtol=2", windows="load", estimate_ns=40.0),
    "windows, trtol 3": Settings(options="method=gear reltol=1e-4 trtol=3", windows="load", estimate_ns=40.0),
    "windows, trtol 7": Settings(options="method=gear reltol=1e-4 trtol=7", windows="load", estimate_ns=40.0),
    "windows, reltol 3e-4": Settings(options="method=gear reltol=3e-4 trtol=1", windows="load", estimate_ns=40.0),
    "second reference": Settings(options="method=gear reltol=3e-5 trtol=1", max_step_ns=0.1, estimate_ns=40.0,
                                 charge="node"),
    "charges on nodes": Settings(charge="node"),
    "charges on nodes, estimate 40 ns, reused": Settings(estimate_ns=40.0, reuse=True, charge="node"),
    "charges on nodes, estimate 40 ns, reused, altered": Settings(estimate_ns=40.0, reuse=True, alter=True,
                                                                  charge="node"),
    "charges on nodes, estimate 40 ns, altered": Settings(estimate_ns=40.0, alter=True, charge="node"),
    "charges on nodes, windows, altered": Settings(windows="load", estimate_ns=40.0, alter=True, charge="node"),
    "charges on nodes, windows, altered, trtol 2": Settings(options="method=gear reltol=1e-4 trtol=2", windows="load",
                                                            estimate_ns=40.0, alter=True, charge="node"),
    "charges on nodes, windows, altered, reltol 3e-4": Settings(options="method=gear reltol=3e-4 trtol=1",
                                                                windows="load", estimate_ns=40.0, alter=True,
                                                                charge="node"),
    "estimate 40 ns": Settings(estimate_ns=40.0),
    "estimate 40 ns, reused": Settings(estimate_ns=40.0, reuse=True),
    "estimate 40 ns, reused, altered": Settings(estimate_ns=40.0, reuse=True, alter=True),
    "windows, altered": Settings(windows="load", estimate_ns=40.0, alter=True),
    "windows, reltol 1e-3": Settings(options="method=gear reltol=1e-3 trtol=1", windows="load", estimate_ns=40.0),
    "windows, trap": Settings(options="method=trap reltol=1e-4 trtol=1", windows="load", estimate_ns=40.0),
}
REFERENCES = ("reference", "second reference")
COLUMNS = ["setting", "cell", "corner", "stopped", "transients", "seconds"] + [f"{k}_{w}" for k in KINDS
                                                                               for w in ("error", "ratio")]


# ENTRIES AND THEIR ERRORS
def entries(result):
    """Every compared figure of a characterisation result, as {(kind, pin, edge, slew, load): value}."""
    found = {}
    for pin, arc in result["arcs"].items():
        for (edge, slew, load), entry in arc["entries"].items():
            for kind in ("delay", "slew", "energy"):
                found[(kind, pin, edge, slew, load)] = entry[kind]
    for pin, (rise, fall) in result["capacitance"].items():
        found[("capacitance", pin, "rise", None, None)] = rise
        found[("capacitance", pin, "fall", None, None)] = fall
    return found


def bound(kind, reference):
    """How far an entry may lie from the reference value: 1% or, for a delay or slew in ns, 1 ps if larger."""
    allowed = SHARE * abs(reference)
    return max(allowed, FLOOR_PS * 1e-3) if kind in TIMES else allowed


def errors(reference, candidate):
    """{key: |candidate - reference|} for every entry of the reference; an entry missing from the candidate, an
    extra one, or a value that is not a number fails."""
    missing = [k for k in reference if k not in candidate]
    if missing:
        raise ValueError(f"no {missing[0][0]} entry {missing[0][1:]} in the candidate")
    extra = [k for k in candidate if k not in reference]
    if extra:
        raise ValueError(f"the candidate has an entry {extra[0]} that the reference has not")
    found = {}
    for key, value in reference.items():
        if not (math.isfinite(value) and math.isfinite(candidate[key])):
            raise ValueError(f"{key[0]} entry {key[1:]} is not a number")
        found[key] = abs(candidate[key] - value)
    return found


def ratio(kind, reference, error, before_error=0.0):
    """The error as a share of what is allowed: the bound, or the setting before the study's error where that is
    larger. Above 1 misses."""
    allowed = max(bound(kind, reference), before_error)
    return error / allowed if allowed > 0 else (0.0 if error == 0 else math.inf)


def worst(reference, errs, before_errs=None):
    """Per kind, the worst entry: (ratio, error, key), by the ratio to what is allowed."""
    found = {}
    for key, error in errs.items():
        kind = key[0]
        share = ratio(kind, reference[key], error, before_errs[key] if before_errs else 0.0)
        if kind not in found or share > found[kind][0]:
            found[kind] = (share, error, key)
    return found


def kept(rows):
    """The fastest setting, by its seconds over every cell and corner: the setting before the study, or one whose
    run never stopped and whose every ratio is at most 1. The references are not candidates. ROWS: {setting:
    [row per cell and corner]}."""
    if "before" not in rows:
        raise ValueError("no setting before the study among the rows")
    held = [name for name, found in rows.items() if name not in REFERENCES
            and (name == "before" or all(not r["stopped"] and r[f"{k}_ratio"] <= 1.0 for r in found for k in KINDS))]
    return min(held, key=lambda name: (sum(r["seconds"] for r in rows[name]), name != "before"))


# RUNS
def saved(name, cell, corner):
    return RUNS / name.replace(", ", "_").replace(" ", "") / cell / corner


def record_of(name, cell_name, corner_name):
    """The record of a run already made with the same setting, or None."""
    record = saved(name, cell_name, corner_name) / "result.json"
    if record.is_file():
        data = json.loads(record.read_text())
        # a record from before a field of the settings existed ran with that field's default
        if {**asdict(Settings()), **data["settings"]} == asdict(CANDIDATES[name]):
            return data
    return None


def measure():
    """Every setting on both cells at both corners: the first sessions of each, then every table session, the
    longest first, JOBS at once; each session runs on one core. Returns the rows of the table."""
    tasks = [(name, cell, corner) for name in CANDIDATES for cell in CELLS for corner in CORNERS]
    found = {task: record_of(*task) for task in tasks}
    jobs = {}
    for task in [t for t in tasks if found[t] is None]:
        name, cell_name, corner_name = task
        cell = read_cell(cell_name, ROOT)
        corner = corners(ROOT)[corner_name]
        netlist = (ROOT / "build" / "extracted" / f"{cell_name}.spice").absolute()
        jobs[task] = (lib.Characterisation(cell, corner, netlist, saved(*task), lambda text: None,
                                           output_levels(cell, corner, ROOT), CANDIDATES[name]))
    failed = {}

    def guarded(work):
        """Run WORK of a job; a setting whose run stops is a miss of that setting, never of the study."""
        def run(job):
            if job in failed:
                return
            try:
                work(job)
            except NabixError as err:
                failed[job] = str(err)
        return run

    with ThreadPoolExecutor(JOBS) as pool:
        list(pool.map(guarded(lib.Characterisation.start), jobs.values()))
        tables = lib.longest_first([job for job in jobs.values() if job not in failed])
        list(pool.map(guarded(lib.Characterisation.run_tables), tables))
    for task, job in jobs.items():
        if job in failed:
            found[task] = {"settings": asdict(CANDIDATES[task[0]]), "runs": job.tally, "stopped": failed[job]}
        else:
            result = job.finish()
            found[task] = {"settings": asdict(CANDIDATES[task[0]]), "runs": result["runs"],
                           "entries": [[list(k), v] for k, v in entries(result).items()]}
        saved(*task).mkdir(parents=True, exist_ok=True)
        (saved(*task) / "result.json").write_text(json.dumps(found[task]))
        print(f"tolerance: {task[0]}, {task[1]} {task[2]}: {found[task]['runs']['transient']} transients in "
              f"{found[task]['runs']['seconds']:.1f} s" + (f", stopped: {failed[job]}" if job in failed else ""),
              flush=True)
    for name in ("reference", "before"):
        stopped = [task for task in tasks if task[0] == name and "stopped" in found[task]]
        if stopped:
            raise NabixError(f"the {name} run of {stopped[0][1]} at {stopped[0][2]} stopped: "
                             f"{found[stopped[0]]['stopped']}")
    rows = []
    for name, cell, corner in tasks:
        data = found[(name, cell, corner)]
        row = {"setting": name, "cell": cell, "corner": corner, "stopped": int("stopped" in data),
               "transients": data["runs"]["transient"], "seconds": round(data["runs"]["seconds"], 1)}
        if "stopped" in data:
            rows.append({**row, **{f"{k}_{w}": math.inf for k in KINDS for w in ("error", "ratio")}})
            continue
        reference = as_entries(found[("reference", cell, corner)])
        errs = errors(reference, as_entries(data))
        before = errors(reference, as_entries(found[("before", cell, corner)]))
        widened = None if name == "before" or name in REFERENCES else before
        for kind, (share, error, key) in worst(reference, errs, widened).items():
            row[f"{kind}_error"] = error
            row[f"{kind}_ratio"] = share
        rows.append(row)
    return rows


def as_entries(data):
    return {tuple(k): v for k, v in data["entries"]}


def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT,
                           capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def read_rows(path):
    """The committed study: its source line and its rows; a missing file, column or figure fails."""
    if not path.is_file():
        raise SystemExit(f"{path}: not found; benches/tolerance.py writes it")
    lines = path.read_text().splitlines()
    prefix = "# generated by benches/tolerance.py: "
    if not lines or not lines[0].startswith(prefix):
        raise SystemExit(f"{path}: no source line")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != COLUMNS:
        raise SystemExit(f"{path}: columns are {reader.fieldnames}, not {COLUMNS}")
    rows = []
    for number, row in enumerate(reader, 3):
        try:
            rows.append({**row, **{k: float(row[k]) for k in COLUMNS[3:]}})
        except (TypeError, ValueError):
            raise SystemExit(f"{path}:{number}: a figure is not a number") from None
        if row["setting"] not in CANDIDATES:
            raise SystemExit(f"{path}:{number}: unknown setting {row['setting']!r}")
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return lines[0].removeprefix(prefix), rows


def table(rows, source):
    by_setting = {}
    for row in rows:
        by_setting.setdefault(row["setting"], []).append(row)
    choice = kept(by_setting)
    head = ["setting", "what it runs", "cell, corner", "transients", "seconds on one core",
            "worst delay", "worst slew", "worst energy", "worst capacitance"]
    body = []
    for name, found in by_setting.items():
        settings = CANDIDATES[name]
        what = (f"{settings.options.removeprefix('method=')}, largest step {settings.max_step_ns:g} ns, windows by "
                f"{settings.windows}, estimate {settings.estimate_ns:g} ns"
                + (", its points reused" if settings.reuse or settings.windows == "load" else "")
                + (", sources altered" if settings.alter else "")
                + (", charges on nodes" if settings.charge == "node" else ", charges by meas integ"))
        for row in found:
            cells = [name + (" (kept)" if name == choice else ""), what, f"{row['cell']}, {row['corner']}",
                     f"{row['transients']:.0f}", f"{row['seconds']:.1f}"]
            for kind in KINDS:
                if name == "reference" or row["stopped"]:
                    cells.append("stopped" if row["stopped"] else "")
                    continue
                unit, scale = ("ps", 1e3) if kind in TIMES else (("fJ", 1e3) if kind == "energy" else ("fF", 1e3))
                cells.append(f"{row[f'{kind}_error'] * scale:.3g} {unit} ({row[f'{kind}_ratio']:.2f})")
            body.append(cells)
    lines = [f".. Generated by benches/tolerance.py from {source}; run it again rather than edit this file.", "",
             ".. list-table:: Tolerance of the tables' runs against the reference, hv_nand3_x4 and bc_aoi21_fcepd "
             "at typ and slow", "   :header-rows: 1", ""]
    for row in [head] + body:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    lines += ["", "Each worst figure is the largest distance of one entry from the reference's, with its share of "
              "what is allowed in parentheses: 1% of the reference or 1 ps for a delay or slew, 1% for an energy or "
              "a capacitance, or, for any setting but the one before the study and the two references, the distance "
              "of the setting before the study at that entry where it is further. Above 1.00 misses. The second "
              "reference shows how far two tight settings lie apart. "
              + ("No faster setting holds everywhere, so the setting before the study stays." if choice == "before"
                 else f"Kept: {choice}, the fastest setting that misses nowhere."), ""]
    return "\n".join(lines)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--table":
        source, rows = read_rows(CSV)
        TABLE.write_text(table(rows, source))
        return
    if len(sys.argv) > 1:
        sys.exit("usage: tolerance.py [--table]")
    run_on = commit()
    try:
        rows = measure()
    except (NabixError, ValueError) as err:
        sys.exit(f"tolerance: {err}")
    source = f"the run on commit {run_on}, {sum(r['transients'] for r in rows):.0f} transient runs"
    with open(CSV, "w", newline="") as handle:
        handle.write(f"# generated by benches/tolerance.py: {source}\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})
    TABLE.write_text(table(read_rows(CSV)[1], source))
    print(TABLE.read_text())


if __name__ == "__main__":
    main()
