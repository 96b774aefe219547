import importlib.machinery
import json
import os
import shutil
import subprocess
import sys
import types
from pathlib import Path

import klayout.db as db

from . import NabixError, hbt, lef, post, spice, verilog

BUILD = Path("build")
MOS_MODELS = ("nmos", "pmos")
SITE = "HvSite"


def lclayout_command():
    beside = Path(sys.executable).parent / "lclayout"
    found = str(beside) if beside.exists() else shutil.which("lclayout")
    if not found:
        raise NabixError("lclayout is not installed (make venv installs it)")
    return [found]


def prepare(cell, root):
    """Read and check every source of CELL before anything is written."""
    folder = Path(root) / "cells" / cell
    ports = verilog.ports(folder / f"{cell}.v", cell)
    names = [n for n, _ in ports]
    for supply in post.SUPPLIES:
        if supply not in names:
            raise NabixError(f"{folder / f'{cell}.v'}: {cell} has no {supply} port")
    job = {"cell": cell, "folder": folder, "ports": ports}
    if (folder / "hbt.py").exists():
        job["kind"] = "block"
        job["recipe"] = load_module(folder / "hbt.py", f"nabix_hbt_{cell}")
        hbt.check_devices(job["recipe"].DEVICES)
        job["parts"] = {}
        for name in job["recipe"].SUBCELLS:
            subckt = spice.read_subckt(folder / "layout.sp", f"{cell}_{name}", MOS_MODELS)
            job["parts"][name] = subckt.ports
    elif (folder / "layout.sp").exists():
        subckt = spice.read_subckt(folder / "layout.sp", cell, MOS_MODELS)
        if sorted(subckt.ports) != sorted(names):
            raise NabixError(f"{folder / 'layout.sp'}: ports {' '.join(subckt.ports)} differ from the Verilog model's")
        job["kind"] = "lclayout"
    elif (folder / "layout.py").exists():
        job["kind"] = "drawn"
    else:
        raise NabixError(f"{folder / 'layout.sp'}: layout netlist not found, and no klayout.db script layout.py beside it")
    return job


def load_module(path, name):
    loader = importlib.machinery.SourceFileLoader(name, str(path))
    module = types.ModuleType(loader.name)
    loader.exec_module(module)
    return module


def matches(placement, subckt):
    """True when a stored placement holds exactly the devices and nets of the subcircuit."""
    devices = {d.name[1:]: (d.nets[2], d.nets[1], d.nets[0]) for d in subckt.devices}
    stored = placement.get("transistor_nets", {})
    if set(stored) != set(devices):
        return False
    return all(nets[1] == devices[name][1] and {nets[0], nets[2]} == {devices[name][0], devices[name][2]}
               for name, nets in stored.items())


def run_lclayout(folder, cell, tech, rundir, log, placements=None):
    """lclayout on subcircuit CELL of FOLDER/layout.sp; PLACEMENTS holds the committed placement, if any."""
    placement = rundir / f"{cell}.placement.json"
    if placements is not None and cell in placements:
        subckt = spice.read_subckt(folder / "layout.sp", cell, MOS_MODELS)
        if not matches(placements[cell], subckt):
            del placements[cell]
            log(f"{cell}: the stored placement no longer fits layout.sp")
    command = lclayout_command() + ["--output-dir", str(rundir), "--tech", str(tech.path),
               "--netlist", str(folder / "layout.sp"), "--cell", cell, "--placement-file", str(placement)]
    if placements is not None and cell in placements:
        placement.write_text(json.dumps(placements[cell], sort_keys=True) + "\n")
    env = dict(os.environ, PYTHONHASHSEED="0")
    with open(rundir / f"{cell}.lclayout.log", "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise NabixError(f"lclayout failed on {cell} (exit {result.returncode}); see {rundir / f'{cell}.lclayout.log'}")
    if placements is not None and cell not in placements:
        placements[cell] = json.loads(placement.read_text())
        log(f"{cell}: lclayout placed it")
    return rundir / f"{cell}.gds"


def read_placements(folder):
    path = folder / "placement.json"
    if not path.exists():
        return {}
    data = json.loads(path.read_text())
    if "cell_name" in data:
        return {data["cell_name"]: data}
    return data


def write_placements(folder, placements):
    path = folder / "placement.json"
    data = next(iter(placements.values())) if len(placements) == 1 else placements
    text = json.dumps(data, sort_keys=True) + "\n"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)


def run_row_cell(job, tech, rundir, log):
    placements = read_placements(job["folder"])
    raw = run_lclayout(job["folder"], job["cell"], tech, rundir, log, placements)
    write_placements(job["folder"], placements)
    return raw


def run_drawn(job, tech):
    cell = job["cell"]
    module = load_module(job["folder"] / "layout.py", f"nabix_cell_{cell}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    drawn = module.draw(layout, top, tech)
    width, seeds = drawn if isinstance(drawn, tuple) else (drawn, {})
    post.template_layers(layout, top, width, tech, psd=getattr(module, "PSD_BAND", True))
    post.label_ports(layout, top, [n for n, _ in job["ports"]], tech, seeds)
    return layout, getattr(module, "REASON", "")


def strip_labels(layout, cell, tech):
    """Port texts and pin shapes of a subcell, which the block labels afresh at its own level."""
    points = {}
    for shape in cell.shapes(layout.layer(*tech.metal1_text)).each():
        points[shape.text_string] = shape.text_pos
    cell.shapes(layout.layer(*tech.metal1_text)).clear()
    cell.shapes(layout.layer(*tech.metal1_pin)).clear()
    return points


def run_block(job, tech, rundir, log, root):
    """An HBT block: lclayout subcells on the row template, npn13G2 from the PCell, placed and wired by hbt.py."""
    cell, folder, recipe = job["cell"], job["folder"], job["recipe"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    parts = {}

    placements = read_placements(folder)
    for name, ports in job["parts"].items():
        sub = f"{cell}_{name}"
        raw = run_lclayout(folder, sub, tech, rundir, log, placements)
        finished, _ = post.finish_row_cell(raw, sub, ports, tech)
        target = layout.create_cell(sub)
        target.copy_tree(finished.cell(sub))
        pins = strip_labels(layout, target, tech)
        width = target.bbox_per_layer(layout.layer(*tech.prboundary)).width()
        parts[name] = {"cell": target, "pins": pins, "width": width}
    write_placements(folder, placements)

    tap = load_module(Path(root) / "cells" / "hv_tap" / "layout.py", "nabix_block_tap")
    tap_cell = layout.create_cell(f"{cell}_tap")
    width = tap.draw(layout, tap_cell, tech)
    post.template_layers(layout, tap_cell, width, tech, psd=getattr(tap, "PSD_BAND", True))
    parts["tap"] = {"cell": tap_cell, "pins": {}, "width": width}

    npn_gds = hbt.make_npn(recipe.DEVICES, rundir / "npn13G2.gds")
    source = db.Layout()
    source.read(str(npn_gds))
    devices = {}
    for name, nx in recipe.DEVICES.items():
        target = layout.create_cell(f"{cell}_{name.lower()}")
        target.copy_tree(source.cell(f"npn13G2_nx{nx}"))
        devices[name] = target

    recipe.build(layout, top, parts, devices, tech, hbt.Wiring(layout, top, tech))
    return layout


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
        rundir = build / "gen" / cell
        if job["kind"] in ("lclayout", "block"):
            if rundir.exists():
                shutil.rmtree(rundir)
            rundir.mkdir(parents=True)
        if job["kind"] == "lclayout":
            raw = run_row_cell(job, tech, rundir, log)
            layout, mended = post.finish_row_cell(raw, cell, [n for n, _ in job["ports"]], tech)
            note = f"lclayout, {mended} Metal1 islands mended for M1.d" if mended else "lclayout"
        elif job["kind"] == "block":
            layout = run_block(job, tech, rundir, log, root)
            note = "HBT block: lclayout subcells, npn13G2 PCells, wired by hbt.py"
        else:
            layout, reason = run_drawn(job, tech)
            note = f"klayout.db: {reason}" if reason else "klayout.db"
        post.save(layout, gds)
        (lef_dir / f"{cell}.lef").write_text(lef.macro(gds, cell, job["ports"], SITE, block=job["kind"] == "block"))
        log(f"{cell}: {gds} ({note})")
