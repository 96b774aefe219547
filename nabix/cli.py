import argparse
import os
import sys
import tomllib
from pathlib import Path

from . import NabixError, UsageError, library, techfile


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def build_parser():
    parser = Parser(prog="nabix", description="Thick-oxide cells and the NAND3 study on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    gen = commands.add_parser("gen", help="build GDS and LEF of cells")
    gen.add_argument("name", help="a cell, a variant, a family (nand3) or all")
    gen.add_argument("--tech", default="tech/sg13g2_hv.py", help="technology and template file")

    lib = commands.add_parser("lib", help="Liberty at locked corners, and the Verilog specify delays")
    lib.add_argument("name", nargs="?", default="all", help="a cell, a variant, a family (nand3) or all")
    lib.add_argument("--corners", default="typ,slow", help="locked corners of either locked file, with commas between them")
    lib.add_argument("--jobs", type=int, default=1, help="ngspice sessions at once")

    sweep = commands.add_parser("sweep", help="delay, toggle rate, supply current and HBT stress of a family's rivals")
    sweep.add_argument("name", help=f"a family ({', '.join(library.FAMILIES)}) or one of its variants")
    sweep.add_argument("--load", default="0.2p", help="load of the supply sweep and the toggle rate (SPICE suffix)")
    sweep.add_argument("--vdd", help="supply range LOW:HIGH by 0.1 V (default 2.0:3.3), or one supply with --point")
    sweep.add_argument("--corners", default="typ,slow",
                       help="locked corners of either locked file, with commas between them, each the first of its "
                            "models and temperature (typ, slow, fast)")
    sweep.add_argument("--repeat", action="store_true", help="rerun every corner in fresh sessions and compare")
    sweep.add_argument("--missing", action="store_true",
                       help="sweep only if a rival's CSV at a corner (or its rerun) is missing, stale or short of a "
                            "supply")
    sweep.add_argument("--point", action="store_true",
                       help="one delay point per input and assignment of the other inputs, printed as the worst "
                            "figures (the sign-off bench)")

    report = commands.add_parser("report", help="a datasheet per rival beside the kit's cell, and the study")
    report.add_argument("name", nargs="?", default="nand3", help=f"a family ({', '.join(library.FAMILIES)})")
    report.add_argument("--corners", default="typ,slow",
                        help="locked corners of either locked file, with commas between them; each is read at its "
                             "own supply")

    check = commands.add_parser("check", help="the kit's DRC and LVS by signoff, passed through")
    check.add_argument("name", help="a cell, a variant, a family (nand3) or all")
    check.add_argument("--config", default="signoff/hvlib.toml", help="signoff configuration")
    return parser


def project_root(start):
    """The nearest folder at or above START that holds cells/ and tech/."""
    for folder in [start, *start.parents]:
        if (folder / "cells").is_dir() and (folder / "tech").is_dir():
            return folder
    raise UsageError(f"{start} is not inside the nabix project (no cells/ and tech/ here or above); "
                     "run nabix from the project's root")


def given_path(value, start, root):
    """A path argument: as given from the folder nabix was started in, else from the project's root."""
    path = Path(value)
    if path.is_absolute():
        return path
    if (start / path).exists() and start != root:
        return (start / path).resolve()
    return path


def cells_of(name, log):
    cells = library.resolve(name)
    missing = library.not_drawn(name)
    if missing:
        log(f"nabix: {name}: not drawn yet: {', '.join(missing)}")
    if not cells:
        raise UsageError(f"{name}: none of its cells is drawn yet")
    return cells


def run_gen(args, log):
    from . import gen

    cells = cells_of(args.name, log)
    tech = techfile.load(args.tech)
    failed = gen.generate(cells, tech, log=log)
    for cell, reason in failed.items():
        log(f"nabix: {cell}: {reason}")
    if len(cells) > 1:
        built = [c for c in cells if c not in failed]
        log(f"nabix: built {len(built)} of {len(cells)} cells" + (f"; failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


def run_lib(args, log):
    from . import lib

    cells = cells_of(args.name, log)
    names = [c for c in args.corners.split(",") if c]
    if args.jobs < 1:
        raise UsageError("--jobs takes 1 or more")
    written, counts = lib.build_views(cells, names, jobs=args.jobs, log=log)
    for path in written:
        log(f"nabix lib: {path}")
    log(f"nabix lib: {counts['transient']} transient runs and {counts['op']} operating points "
        f"in {counts['sessions']} ngspice sessions, {counts['seconds']:.0f} s of them on one core" +
        (f"; {counts['retried']} sessions ran again after a timestep too small" if counts["retried"] else ""))
    return 0


def run_sweep(args, log):
    from . import locked, sweep, sweepout

    load = sweep.spice_number(args.load)
    if load <= 0:
        raise UsageError(f"--load {args.load}: must be above 0")
    load_pf = load * 1e12
    names = [c for c in args.corners.split(",") if c]
    if args.point:
        return run_point(args, names, load_pf, log)
    supplies = sweep.with_corner_supplies(sweep.supply_range(args.vdd or "2.0:3.3"))
    if args.missing:
        from . import reuse

        reasons = reuse.reasons_to_sweep(args.name, names, supplies, load_pf, args.repeat)
        if not reasons:
            print(f"nabix sweep: {args.name} at {args.corners}: every CSV is current, so the sweep stands")
            return 0
        log(f"nabix sweep: {args.name} at {args.corners} runs again, because {reasons[0]}" +
            (f" (and {len(reasons) - 1} more)" if len(reasons) > 1 else ""))
    duts, chosen, missing, rounds = sweep.sweep(args.name, names, supplies, load_pf, args.repeat, log=log)
    command = " ".join(["nabix sweep", args.name, "--load", args.load, "--vdd", args.vdd or "2.0:3.3", "--corners",
                        args.corners] + (["--repeat"] if args.repeat else []))
    family = library.family_of(args.name)
    whole = args.name == family and sorted(names) == sorted(locked.corners(full=False)) and len(supplies) > 1
    target = sweepout.summary_path(family, whole)
    for path in sweepout.write(command, ".", duts, missing, chosen, rounds, supplies, load_pf, target, family):
        log(f"nabix sweep: {path}")
    for per_round in rounds:
        for session in per_round["_sessions"]:
            print(f"nabix sweep: {session['corner']}: {session['runs']} ngspice runs in {session['seconds']:.0f} s, "
                  f"peak memory {session['peak_kb'] / 1024:.0f} MB (first point {session['first_kb'] / 1024:.0f} MB, "
                  f"last {session['last_kb'] / 1024:.0f} MB)")
    return 0


def run_point(args, names, load_pf, log):
    from . import library, locked, sweep

    cells = library.resolve(args.name)
    if len(cells) != 1:
        raise UsageError(f"--point takes one variant, not {args.name}")
    signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    known = locked.corners()
    if signoff:
        corner = known.get(os.environ.get("SIGNOFF_CORNER", ""))
    else:
        if len(names) != 1 or names[0] not in known:
            raise UsageError(f"--point takes one corner of {', '.join(known)}, not {args.corners}")
        corner = known[names[0]]
    if args.vdd:
        vdd = sweep.spice_number(args.vdd)
    elif signoff:
        vdd = sweep.spice_number(os.environ.get("SIGNOFF_VDD", "no SIGNOFF_VDD"))
    else:
        vdd = corner.vdd
    figures = sweep.point(cells[0], corner, vdd, load_pf, log=log)
    # a figure with no transition is left out, so that a row bound to it fails as missing
    for name, value in figures.items():
        if value is None:
            log(f"nabix sweep: {name}: no transition")
        else:
            print(f"{name} = {value:.6g}", flush=True)
    return 0


def run_report(args, log):
    from . import report

    names = [c for c in args.corners.split(",") if c]
    for path in report.report(args.name, ".", log=log, corner_names=names):
        log(f"nabix report: {path}")
    return 0


def listed_cells(config):
    """Every cell that a signoff configuration lists, in [library] and in [[cell]]."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except FileNotFoundError:
        raise NabixError(f"{config}: signoff configuration not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise NabixError(f"{config}: cannot read ({err})") from None
    names = list(data.get("library", {}).get("cells", []))
    names += [entry["name"] for entry in data.get("cell", []) if "name" in entry and entry["name"] not in names]
    if not names:
        raise NabixError(f"{config}: lists no cell")
    return names


def run_check(args, log):
    import shutil
    import subprocess

    from . import gen

    cells_of(args.name, log)
    listed = listed_cells(args.config)
    stale = {cell: gen.stale(cell) for cell in listed}
    stale = {cell: reason for cell, reason in stale.items() if reason}
    for cell, reason in stale.items():
        log(f"nabix: {cell}: {reason}; run nabix gen {cell}")
    if stale:
        return 1

    signoff = shutil.which("signoff")
    if not signoff:
        raise NabixError("signoff is not on PATH")
    print(f"nabix check: signoff checks drc and lvs of every cell in {args.config} ({', '.join(listed)})",
          flush=True)
    return subprocess.run([signoff, "run", str(args.config), "--only", "drc,lvs"]).returncode


def main(argv=None):
    def log(text):
        print(text, file=sys.stderr)

    try:
        args = build_parser().parse_args(argv)
        start = Path.cwd()
        root = project_root(start)
        for key in ("tech", "config"):
            if hasattr(args, key):
                setattr(args, key, given_path(getattr(args, key), start, root))
        os.chdir(root)
        return {"gen": run_gen, "lib": run_lib, "sweep": run_sweep, "report": run_report,
                "check": run_check}[args.command](args, log)
    except NabixError as err:
        print(f"nabix: {err}", file=sys.stderr)
        return err.exit_code
