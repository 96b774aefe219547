import importlib.machinery
import os
import shutil
import subprocess
import sys
import types
from pathlib import Path

import klayout.db as db

from . import NabixError, lef, post, spice, verilog

BUILD = Path("build")
MOS_MODELS = ("nmos", "pmos")
SITE = "HvSite"


def lclayout_command():
    beside = Path(sys.executable).parent / "lclayout"
    found = str(beside) if beside.exists() else shutil.which("lclayout")
    if not found:
        raise NabixError("lclayout is not installed (make venv installs it)")
    return found


def prepare(cell, root):
    """Read and check every source of CELL before anything is written."""
    folder = Path(root) / "cells" / cell
    ports = verilog.ports(folder / f"{cell}.v", cell)
    names = [n for n, _ in ports]
    for supply in post.SUPPLIES:
        if supply not in names:
            raise NabixError(f"{folder / f'{cell}.v'}: {cell} has no {supply} port")
    job = {"cell": cell, "folder": folder, "ports": ports}
    if (folder / "layout.sp").exists():
        subckt = spice.read_subckt(folder / "layout.sp", cell, MOS_MODELS)
        if sorted(subckt.ports) != sorted(names):
            raise NabixError(f"{folder / 'layout.sp'}: ports {' '.join(subckt.ports)} differ from the Verilog model's")
        job["kind"] = "lclayout"
    elif (folder / "layout.py").exists():
        job["kind"] = "drawn"
    else:
        raise NabixError(f"{folder / 'layout.sp'}: layout netlist not found, and no klayout.db script layout.py beside it")
    return job


def run_lclayout(job, tech, rundir, log):
    cell = job["cell"]
    placement = job["folder"] / "placement.json"
    command = [lclayout_command(), "--output-dir", str(rundir), "--tech", str(tech.path),
               "--netlist", str(job["folder"] / "layout.sp"), "--cell", cell,
               "--placement-file", str(rundir / "placement.json")]
    if placement.exists():
        shutil.copyfile(placement, rundir / "placement.json")
    env = dict(os.environ, PYTHONHASHSEED="0")
    with open(rundir / "lclayout.log", "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise NabixError(f"lclayout failed on {cell} (exit {result.returncode}); see {rundir / 'lclayout.log'}")
    if not placement.exists():
        shutil.copyfile(rundir / "placement.json", placement)
        log(f"{cell}: lclayout placed it; {placement} written")
    return rundir / f"{cell}.gds"


def run_drawn(job, tech):
    cell = job["cell"]
    script = job["folder"] / "layout.py"
    loader = importlib.machinery.SourceFileLoader(f"nabix_cell_{cell}", str(script))
    module = types.ModuleType(loader.name)
    loader.exec_module(module)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    drawn = module.draw(layout, top, tech)
    width, seeds = drawn if isinstance(drawn, tuple) else (drawn, {})
    post.template_layers(layout, top, width, tech, psd=getattr(module, "PSD_BAND", True))
    post.label_ports(layout, top, [n for n, _ in job["ports"]], tech, seeds)
    return layout, getattr(module, "REASON", "")


def generate(cells, tech, root=".", build=None, log=print):
    root = Path(root)
    build = Path(build) if build else root / BUILD
    jobs = [prepare(cell, root) for cell in cells]
    gds_dir, lef_dir = build / "gds", build / "lef"
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    (lef_dir / "hv_site.lef").write_text(lef.site(SITE, tech.site_width, tech.row_height))

    for job in jobs:
        cell = job["cell"]
        gds = gds_dir / f"{cell}.gds"
        if job["kind"] == "lclayout":
            rundir = build / "gen" / cell
            if rundir.exists():
                shutil.rmtree(rundir)
            rundir.mkdir(parents=True)
            raw = run_lclayout(job, tech, rundir, log)
            layout, mended = post.finish_row_cell(raw, cell, [n for n, _ in job["ports"]], tech)
            note = f"lclayout, {mended} Metal1 islands mended for M1.d" if mended else "lclayout"
        else:
            layout, reason = run_drawn(job, tech)
            note = f"klayout.db: {reason}" if reason else "klayout.db"
        post.save(layout, gds)
        (lef_dir / f"{cell}.lef").write_text(lef.macro(gds, cell, job["ports"], SITE))
        log(f"{cell}: {gds} ({note})")
