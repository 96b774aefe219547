import hashlib
import json
import os
import shutil
import subprocess
import sys
import traceback
from pathlib import Path

import klayout.db as db

from . import NabixError, hbt, lef, post, spice, template, text_of, verilog
from .script import call_script, load_module

BUILD = Path("build")
MOS_MODELS = ("nmos", "pmos")
PACKAGE = Path(__file__).resolve().parent
GENERATOR = ["gen.py", "hbt.py", "lef.py", "npn_pcell.py", "post.py", "script.py", "spice.py", "verilog.py"]
TAP_SCRIPT = Path("cells") / "hv_tap" / "layout.py"
PARTS = Path("parts")           # shared parts: each folder holds part.py, layout.sp, NAME.cdl and placement.json
SCHEMATIC = "schematic.cdl"     # a gate's schematic that places shared parts, flattened into CELL.cdl by gen


def lclayout_command():
    # only the venv's lclayout 0.0.18 runs with klayout 0.29.12; one on PATH may be another version
    beside = Path(sys.executable).parent / "lclayout"
    if not beside.is_file():
        raise NabixError(f"lclayout is not installed beside {sys.executable} (make venv installs it)")
    return [str(beside)]


# CELL SCRIPTS
def needs(module, path, *names):
    for name in names:
        if not hasattr(module, name):
            raise NabixError(f"{path}: no {name}")


# SOURCES OF A CELL
def check_directions(folder, cell, ports, text=None):
    """The Verilog model and the CDL's PININFO must give the same ports, in order, with the same directions;
    TEXT is the CDL that gen composes, where the gate places shared parts."""
    model = folder / f"{cell}.v"
    schematic = folder / (SCHEMATIC if text is not None else f"{cell}.cdl")
    pins = spice.pininfo(schematic, cell, text)
    if [n for n, _ in pins] != [n for n, _ in ports]:
        raise NabixError(f"{model}: ports {' '.join(n for n, _ in ports)} differ from "
                         f"{' '.join(n for n, _ in pins)} in {schematic}")
    for (name, direction), (_, given) in zip(ports, pins):
        if direction != given:
            raise NabixError(f"{model}: {name} is {direction}, but {schematic} gives it as {given} in PININFO")


def schematic_text(cell, root):
    """The flat CDL that gen writes for a gate whose schematic.cdl places shared parts, or None."""
    folder = Path(root) / "cells" / cell
    if not (folder / SCHEMATIC).exists():
        return None
    return spice.flatten(folder / SCHEMATIC, Path(root) / PARTS)


def load_driver(name, root, path):
    """The shared part NAME under parts/ that a gate's hbt.py (PATH) takes."""
    if not isinstance(name, str) or not name.isidentifier():
        raise NabixError(f"{path}: DRIVER must name a folder under {PARTS}/")
    folder = Path(root) / PARTS / name
    script = folder / "part.py"
    if not script.is_file():
        raise NabixError(f"{path}: DRIVER names {name}, but {script} is not found")
    module = load_module(script, f"nabix_part_{name}")
    needs(module, script, "DEVICES", "SUBCELLS", "wire")
    return folder, module


def prepare(cell, root):
    """Read and check every source of CELL before anything is written."""
    folder = Path(root) / "cells" / cell
    ports = verilog.ports(folder / f"{cell}.v", cell)
    names = [n for n, _ in ports]
    for supply in post.SUPPLIES:
        if supply not in names:
            raise NabixError(f"{folder / f'{cell}.v'}: {cell} has no {supply} port")
    schematic = schematic_text(cell, root)
    check_directions(folder, cell, ports, schematic)
    job = {"cell": cell, "folder": folder, "ports": ports, "root": Path(root), "schematic": schematic}
    if (folder / "hbt.py").exists():
        path = folder / "hbt.py"
        job["kind"] = "block"
        job["recipe"] = load_module(path, f"nabix_hbt_{cell}")
        needs(job["recipe"], path, "SUBCELLS", "build")
        job["sources"] = {name: (folder, f"{cell}_{name}") for name in job["recipe"].SUBCELLS}
        job["placements"] = read_placements(folder)
        if hasattr(job["recipe"], "DRIVER"):
            part_folder, driver = load_driver(job["recipe"].DRIVER, root, path)
            if part_folder.name not in shared_parts(folder):
                raise NabixError(f"{path}: the gate takes {part_folder.name}, but {folder / SCHEMATIC} does not "
                                 "place it")
            job["driver"], job["part"] = driver, part_folder
            devices, where = driver.DEVICES, part_folder / "part.py"
            for name in driver.SUBCELLS:
                if name in job["sources"]:
                    raise NabixError(f"{path}: subcell {name} is also one of {part_folder.name}'s")
                job["sources"][name] = (part_folder, f"{part_folder.name}_{name}")
            job["part_placements"] = read_placements(part_folder)
        else:
            needs(job["recipe"], path, "DEVICES")
            devices, where = job["recipe"].DEVICES, path
        if not isinstance(devices, dict) or not devices:
            raise NabixError(f"{where}: DEVICES names no npn13G2")
        try:
            hbt.check_devices(devices)
        except NabixError as err:
            raise NabixError(f"{where}: {err}") from None
        job["devices"] = devices
        job["parts"] = {}
        for name, (source, subckt) in job["sources"].items():
            job["parts"][name] = spice.read_subckt(source / "layout.sp", subckt, MOS_MODELS).ports
    elif (folder / "layout.sp").exists():
        subckt = spice.read_subckt(folder / "layout.sp", cell, MOS_MODELS)
        if sorted(subckt.ports) != sorted(names):
            raise NabixError(f"{folder / 'layout.sp'}: ports {' '.join(subckt.ports)} differ from the Verilog model's")
        job["kind"] = "lclayout"
        job["placements"] = read_placements(folder)
    elif (folder / "layout.py").exists():
        job["kind"] = "drawn"
        job["script"] = load_module(folder / "layout.py", f"nabix_cell_{cell}")
        needs(job["script"], folder / "layout.py", "draw")
    else:
        raise NabixError(f"{folder / 'layout.sp'}: layout netlist not found, and no klayout.db script layout.py "
                         "beside it")
    return job


def source_files(cell, root, tech_path):
    """Every file that the views of CELL are built from."""
    folder = Path(root) / "cells" / cell
    if not folder.is_dir():
        return [folder]
    files = sorted(p for p in folder.iterdir() if p.is_file() and not p.name.startswith("."))
    if (folder / "hbt.py").exists():
        files.append(Path(root) / TAP_SCRIPT)
    for name in shared_parts(folder):
        part = Path(root) / PARTS / name
        files += sorted(p for p in part.iterdir() if p.is_file() and not p.name.startswith(".")) \
            if part.is_dir() else [part]
    return files + [Path(tech_path)] + [PACKAGE / name for name in GENERATOR]


def shared_parts(folder):
    """The shared parts that a gate's schematic places; a gate that takes a driver must place it there."""
    schematic = folder / SCHEMATIC
    return spice.placed_parts(schematic, folder.parent.parent / PARTS) if schematic.is_file() else []


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError:
        return None


def shown(path, root):
    path = Path(path).absolute()
    for base in (Path(root).absolute(), PACKAGE.parent):
        if path.is_relative_to(base):
            return str(path.relative_to(base))
    return str(path)


def sources(cell, root, tech_path):
    return {shown(p, root): digest(p) for p in source_files(cell, root, tech_path)}


# PLACEMENTS
def read_placements(folder):
    path = folder / "placement.json"
    if not path.exists():
        return {}
    advice = "restore it from git, or delete it to let lclayout place the cell afresh"
    try:
        data = json.loads(text_of(path))
    except json.JSONDecodeError as err:
        raise NabixError(f"{path}: not a placement (line {err.lineno}: {err.msg}); {advice}") from None

    def single(value):
        return (isinstance(value, dict) and isinstance(value.get("cell_name"), str)
                and isinstance(value.get("transistor_nets"), dict)
                and all(isinstance(n, list) and len(n) == 3 for n in value["transistor_nets"].values()))

    if single(data):
        return {data["cell_name"]: data}
    if isinstance(data, dict) and data and all(single(v) and v["cell_name"] == k for k, v in data.items()):
        return data
    raise NabixError(f"{path}: not a placement of lclayout (no cell_name and transistor_nets); {advice}")


def placement_text(placements):
    data = next(iter(placements.values())) if len(placements) == 1 else placements
    return json.dumps(data, sort_keys=True) + "\n"


def matches(placement, subckt):
    """True when a stored placement holds exactly the devices and nets of the subcircuit."""
    devices = {d.name[1:]: (d.nets[2], d.nets[1], d.nets[0]) for d in subckt.devices}
    stored = placement["transistor_nets"]
    if set(stored) != set(devices):
        return False
    return all(nets[1] == devices[name][1] and {nets[0], nets[2]} == {devices[name][0], devices[name][2]}
               for name, nets in stored.items())


def run_lclayout(folder, cell, tech, rundir, log, placements):
    """lclayout on subcircuit CELL of FOLDER/layout.sp; PLACEMENTS holds the committed placement, if any."""
    placement = rundir / f"{cell}.placement.json"
    if cell in placements:
        subckt = spice.read_subckt(folder / "layout.sp", cell, MOS_MODELS)
        if not matches(placements[cell], subckt):
            del placements[cell]
            log(f"{cell}: the stored placement no longer fits layout.sp, so lclayout places it afresh")
    command = lclayout_command() + ["--output-dir", str(rundir), "--tech", str(tech.path),
               "--netlist", str(folder / "layout.sp"), "--cell", cell, "--placement-file", str(placement)]
    if cell in placements:
        placement.write_text(json.dumps(placements[cell], sort_keys=True) + "\n")
    env = dict(os.environ, PYTHONHASHSEED="0")
    with open(rundir / f"{cell}.lclayout.log", "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise NabixError(f"lclayout failed on {cell} (exit {result.returncode}); see {rundir / f'{cell}.lclayout.log'}")
    if cell not in placements:
        placements[cell] = json.loads(placement.read_text())
        log(f"{cell}: lclayout placed it")
    return rundir / f"{cell}.gds"


# LAYOUT OF EACH KIND
def run_drawn(job, tech):
    cell, module = job["cell"], job["script"]
    script = job["folder"] / "layout.py"

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    drawn = call_script(script, module.draw, layout, top, tech)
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


def run_block(job, tech, rundir, log):
    """An HBT block: lclayout subcells on the row template, npn13G2 from the PCell, placed and wired by hbt.py."""
    cell, folder, recipe = job["cell"], job["folder"], job["recipe"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    parts = {}

    for name, ports in job["parts"].items():
        source, subckt = job["sources"][name]
        stored = job["part_placements"] if source != folder else job["placements"]
        raw = run_lclayout(source, subckt, tech, rundir, log, stored)
        finished, _ = post.finish_row_cell(raw, subckt, ports, tech)
        # the block's own name for each subcell, also for a shared part's, so that two gates never hold one
        # cell name with different contents in a block's GDS
        target = layout.create_cell(f"{cell}_{name}")
        target.copy_tree(finished.cell(subckt))
        pins = post.separate_columns(layout, target, strip_labels(layout, target, tech), tech)
        width = target.bbox_per_layer(layout.layer(*tech.prboundary)).width()
        parts[name] = {"cell": target, "pins": pins, "width": width}

    tap_script = job["root"] / TAP_SCRIPT
    tap = load_module(tap_script, "nabix_block_tap")
    tap_cell = layout.create_cell(f"{cell}_tap")
    width = call_script(tap_script, tap.draw, layout, tap_cell, tech)
    post.template_layers(layout, tap_cell, width, tech, psd=getattr(tap, "PSD_BAND", True))
    parts["tap"] = {"cell": tap_cell, "pins": {}, "width": width}

    npn_gds = hbt.make_npn(job["devices"], rundir / "npn13G2.gds")
    source = db.Layout()
    source.read(str(npn_gds))
    devices = {}
    for name, nx in job["devices"].items():
        target = layout.create_cell(f"{cell}_{name.lower()}")
        target.copy_tree(source.cell(f"npn13G2_nx{nx}"))
        devices[name] = target

    driver = (job["driver"],) if "driver" in job else ()
    call_script(folder / "hbt.py", recipe.build, layout, top, parts, devices, tech, hbt.Wiring(layout, top, tech),
                *driver)
    return layout


# VIEWS
class Views:
    """The files that a cell's build leaves in BUILD, written under temporary names and moved in together."""

    def __init__(self, build, cell, part=None):
        self.cell = cell
        self.gds = build / "gds" / f"{cell}.gds"
        self.lef = build / "lef" / f"{cell}.lef"
        self.placement = build / "placements" / cell / "placement.json"
        self.cdl = build / "cdl" / f"{cell}.cdl"
        self.record = build / "gds" / f"{cell}.sources.json"
        # a shared part's placement, which every gate that takes the part writes alike
        self.part_placement = build / "placements" / "parts" / part / "placement.json" if part else None
        self.finals = [self.gds, self.lef, self.placement, self.cdl] + \
            ([self.part_placement] if part else []) + [self.record]

    def temporary(self, path):
        return path.with_name(f".{path.name}.part")

    def remove(self):
        # the record goes first, so that a build stopped here never leaves views that look current
        for path in [self.record, self.gds, self.lef, self.placement, self.cdl]:
            try:
                path.unlink(missing_ok=True)
            except OSError as err:
                raise NabixError(f"{path}: cannot remove the old view ({err.strerror})") from None

    def write(self, path, text):
        part = self.temporary(path)
        try:
            part.parent.mkdir(parents=True, exist_ok=True)
            part.write_text(text)
        except OSError as err:
            raise NabixError(f"{path}: cannot write ({err.strerror})") from None
        return part

    def discard(self):
        for path in self.finals:
            self.temporary(path).unlink(missing_ok=True)

    def commit(self, parts):
        """Move every written part into place, the record last; on any failure none stays."""
        moved = []
        try:
            for final in self.finals:
                if final in parts:
                    os.replace(parts[final], final)
                    moved.append(final)
        except OSError as err:
            for final in moved:
                final.unlink(missing_ok=True)
            raise NabixError(f"{final}: cannot write ({err.strerror})") from None


def save_gds(layout, path):
    """Write the GDS and read it back: a full disk leaves a short file without an error from the writer."""
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        post.save(layout, path)
    except (OSError, RuntimeError) as err:
        raise NabixError(f"{path}: cannot write ({err})") from None
    written = db.Layout()
    try:
        written.read(str(path))
    except RuntimeError as err:
        raise NabixError(f"{path}: the written GDS does not read back ({str(err).split(',')[0]})") from None
    if not same_shapes(layout, written):
        raise NabixError(f"{path}: the written GDS differs from the layout in memory")


def same_shapes(layout, written):
    """Each layer of the top cell, flattened, covers the same area and holds the same texts."""
    top = layout.top_cell()
    other = written.cell(top.name)
    if other is None or written.top_cell().name != top.name:
        return False
    pairs = {(written.get_info(i).layer, written.get_info(i).datatype) for i in written.layer_indexes()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found = written.find_layer(info.layer, info.datatype)
        pairs.discard((info.layer, info.datatype))
        mine = db.Region(top.begin_shapes_rec(index))
        theirs = db.Region(other.begin_shapes_rec(found)) if found is not None else db.Region()
        if not (mine ^ theirs).is_empty():
            return False
        texts = sorted(str(t) for t in db.Texts(top.begin_shapes_rec(index)).each())
        if found is not None and texts != sorted(str(t) for t in db.Texts(other.begin_shapes_rec(found)).each()):
            return False
    return all(other.bbox_per_layer(written.layer(*pair)).empty() for pair in pairs)


def build_cell(job, tech, build, log):
    cell = job["cell"]
    views = Views(build, cell, job["part"].name if "part" in job else None)
    views.remove()
    rundir = build / "gen" / cell
    try:
        if rundir.exists():
            shutil.rmtree(rundir)
        rundir.mkdir(parents=True)
    except OSError as err:
        raise NabixError(f"{rundir}: cannot make the run folder ({err.strerror})") from None

    parts = {}
    try:
        if job["kind"] == "lclayout":
            raw = run_lclayout(job["folder"], cell, tech, rundir, log, job["placements"])
            layout, mended = post.finish_row_cell(raw, cell, [n for n, _ in job["ports"]], tech)
            note = f"lclayout, {mended} Metal1 islands mended for M1.d" if mended else "lclayout"
        elif job["kind"] == "block":
            layout = run_block(job, tech, rundir, log)
            note = "HBT block: lclayout subcells, npn13G2 PCells, wired by hbt.py"
        else:
            layout, reason = run_drawn(job, tech)
            note = f"klayout.db: {reason}" if reason else "klayout.db"

        parts[views.gds] = views.temporary(views.gds)
        save_gds(layout, parts[views.gds])
        abstract = lef.macro(parts[views.gds], cell, job["ports"], tech.site_name, block=job["kind"] == "block",
                              tech=tech)
        parts[views.lef] = views.write(views.lef, abstract)
        if "placements" in job:
            parts[views.placement] = views.write(views.placement, placement_text(job["placements"]))
        if "part" in job:
            parts[views.part_placement] = views.write(views.part_placement, placement_text(job["part_placements"]))
        if job["schematic"] is not None:
            parts[views.cdl] = views.write(views.cdl, job["schematic"])
        record = {"cell": cell, "tech": shown(tech.path, job["root"]),
                  "sources": sources(cell, job["root"], tech.path),
                  "views": {shown(final, build): digest(part) for final, part in parts.items()}}
        parts[views.record] = views.write(views.record, json.dumps(record, indent=1, sort_keys=True) + "\n")
        views.commit(parts)
    finally:
        views.discard()
    log(f"{cell}: {views.gds} ({note})")


def write_shared(build, tech):
    """The site LEF that every row cell names, and the template numbers that the block flow reads."""
    files = {build / "lef" / "hv_site.lef": lef.site(tech.site_name, tech.site_width, tech.row_height),
             build / "gen" / "template.tcl": template.tcl(tech)}
    for path, text in files.items():
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        except OSError as err:
            raise NabixError(f"{path}: cannot write ({err.strerror})") from None


def generate(cells, tech, root=".", build=None, log=print):
    """Build the views of CELLS; returns the failed cells with their reasons, and raises nothing for a cell."""
    root = Path(root)
    build = Path(build) if build else root / BUILD
    jobs, failed = [], {}
    for cell in cells:
        try:
            jobs.append(prepare(cell, root))
        except NabixError as err:
            failed[cell] = str(err)

    if build.exists() or jobs:
        for cell in failed:
            try:
                Views(build, cell).remove()
            except NabixError as err:
                failed[cell] += f"; {err}"
    if jobs:
        try:
            build.mkdir(parents=True, exist_ok=True)
        except OSError as err:
            raise NabixError(f"{build}: cannot make the build folder ({err.strerror})") from None
        write_shared(build, tech)

    for job in jobs:
        try:
            build_cell(job, tech, build, log)
        except NabixError as err:
            failed[job["cell"]] = str(err)
        except Exception as err:
            frame = traceback.extract_tb(err.__traceback__)[-1]
            failed[job["cell"]] = f"{frame.filename}:{frame.lineno}: {type(err).__name__}: {err}"
    return failed


def stale(cell, root=".", build=None):
    """Why the views of CELL in BUILD are not those of its current sources, or None when they are."""
    root = Path(root)
    views = Views(Path(build) if build else root / BUILD, cell)
    if not views.record.exists():
        return f"no finished views in {views.gds.parent.parent}"
    try:
        record = json.loads(views.record.read_text())
        built_from, written, tech = record["sources"], record["views"], record["tech"]
    except (OSError, ValueError, KeyError, TypeError):
        return f"{views.record} cannot be read"
    build = views.gds.parent.parent
    for path in (views.gds, views.lef):
        if shown(path, build) not in written:
            return f"{views.record} does not record {path}"
    for name, value in written.items():
        path = build / name
        if digest(path) != value:
            return f"{path} is not the file that gen wrote"
    tech_path = Path(tech) if Path(tech).is_absolute() else root / tech
    now = sources(cell, root, tech_path)
    changed = sorted(name for name in now.keys() | built_from.keys() if now.get(name) != built_from.get(name))
    if changed:
        return f"its views were built from other sources ({', '.join(changed)} changed)"
    return None
