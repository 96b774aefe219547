import csv
import math
import re
import textwrap
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import NabixError, UsageError, gen, library, locked, ratings, reference, text_of
from .cellmodel import read_cell
from .expression import written
from .reference import KIT_VDD
from .spice import read_devices
from .sweep import (HBT_FIGURES, LOAD_SWEEP_VDD, LOADS_PF, SIDE_LOAD_PF, SIDE_VDD, STATED_HZ, STATED_VDD, Toggle,
                    short_of_the_rails, slowest)
from .sweepout import BASE_COLUMNS, RESULT_COLUMNS, compare_corners, compare_rounds, ranking_lines, volts

BUILD = Path("build")
STUDY_VDD = 2.5                 # the paper's comparison point
STUDY_LOAD_PF = 0.2
TOGGLE_SUPPLIES = (2.0, 2.5, 3.3)   # the toggle table of every sweep, whatever the corner's own supply
PAPER_GAIN = 0.35               # FC-EPD's delay below conventional BiCMOS at 2.5 V and 0.2 pF, in the paper

# RIVALS WHOSE OPERATING POINT IS VALID: NO LATCH, SO THE SETTLED CURRENT STANDS BESIDE THE 2 US HOLD
SETTLED_RIVALS = ("bc_nand3_conv", "bc_nand3_qc")

# FAMILIES STUDIED AS A PAIR: THE STATIC CMOS CELL, THEN THE FC-EPD GATE
PAIRS = {"aoi21": ("hv_aoi21_x2", "bc_aoi21_fcepd"), "oai21": ("hv_oai21_x2", "bc_oai21_fcepd"),
         "nor4": ("hv_nor4_x2", "bc_nor4_fcepd")}

TOPOLOGY = {
    "hv_nand3_x1": "Static CMOS, rival 1a: three parallel pMOS and three series nMOS at the library's unit drive.",
    "hv_nand3_x4": "Static CMOS, rival 1b: the same gate at four times the unit drive, in four fingers per device.",
    "bc_nand3_conv": "Conventional (Darlington) BiCMOS, rival 2: a CMOS NAND3 drives X, Q1 pulls Y up from X, and Q2's "
                     "base is fed from Y through three series nMOS on A, B and C, with MN2 (gate X) to discharge it. "
                     "Y swings from about Vbe to VDD - Vbe.",
    "bc_nand3_qc": "Quasi-complementary BiCMOS, rival 3: the same logic unit and Q1, and MP2 (gate X) feeds Q2's base "
                   "from Y, with MN2 (gate X) to discharge it. Y stops short of VDD, and its low level depends on the load.",
    "bc_nand3_fcepd": "FC-EPD-BiCMOS, rival 4: the same logic unit and Q1, and MP3 (gate X) and MP2 (gate F) feed Q2's "
                      "base from VDD. FBI1 inverts Y into F, MN3 (gate F) discharges NB2 once Y is low, FBI2 lifts Y "
                      "to VDD, and MN2 (gate X) holds NB2 low while Y is high.",
    "hv_aoi21_x2": "Static CMOS AND-OR-invert: pMOS on A1 and A2 in parallel in series with B's, nMOS on A1 and A2 in "
                   "series beside B's, at two fingers of 1.5 um per device.",
    "bc_aoi21_fcepd": "FC-EPD-BiCMOS AND-OR-invert: a static CMOS AOI21 logic unit drives X with the function itself, "
                      "and the driver of bc_nand3_fcepd follows unchanged (Q1, Q2, MP3, MP2, MN3, MN2, FBI1 and FBI2). "
                      "Y and F form a latch through FBI1 and FBI2, as in bc_nand3_fcepd.",
    "hv_oai21_x2": "Static CMOS OR-AND-invert: pMOS on A1 and A2 in series beside B's, nMOS on A1 and A2 in parallel in "
                   "series with B's, which sits next to Y, at two fingers of 1.5 um per device.",
    "bc_oai21_fcepd": "FC-EPD-BiCMOS OR-AND-invert: a static CMOS OAI21 logic unit drives X with the function itself, "
                      "with B's nMOS next to X, and the driver of bc_nand3_fcepd follows unchanged. Y and F form a "
                      "latch through FBI1 and FBI2, as in bc_nand3_fcepd.",
    "hv_nor4_x2": "Static CMOS four-input NOR: four pMOS in series, drawn as two chains of one 1.5 um finger, and four "
                  "parallel nMOS of two fingers each.",
    "bc_nor4_fcepd": "FC-EPD-BiCMOS four-input NOR: a static CMOS NOR4 logic unit (12 um of pMOS per series position in "
                     "eight chains, 3 um of nMOS per input) drives X, and the driver of bc_nand3_fcepd follows "
                     "unchanged. Y and F form a latch through FBI1 and FBI2, as in bc_nand3_fcepd.",
}


# SWEEP CSV
@dataclass
class Sweep:
    path: Path
    sources: dict
    delays: list = field(default_factory=list)
    toggles: dict = field(default_factory=dict)     # vdd: {"pin", "rails", "own", "own_low", "own_high"}
    supply: dict = None
    static: dict = field(default_factory=dict)      # vdd: {"worst_na", "states": {state: nA}}
    hbts: dict = field(default_factory=dict)        # HBT: {figure: peak}
    ratings: dict = field(default_factory=dict)     # HBT: [(figure, rating name, value, runs past)]
    runs: int = 0
    command: str = "make sweep"                     # the make target that writes this sweep

    def delay(self, vdd, load_pf):
        rows = [r for r in self.delays if close(r["vdd"], vdd) and close(r["load_pf"], load_pf)]
        if not rows:
            raise NabixError(f"{self.path}: no delay point at {vdd:g} V and {load_pf:g} pF; {self.command} writes it")
        return slowest(rows)

    def toggle(self, vdd):
        found = [entry for key, entry in self.toggles.items() if close(key, vdd)]
        if not found:
            raise NabixError(f"{self.path}: no toggle rate at {vdd:g} V; {self.command} writes it")
        return found[0]

    def worst_static(self, vdd):
        found = [entry for key, entry in self.static.items() if close(key, vdd)]
        if not found:
            raise NabixError(f"{self.path}: no static current at {vdd:g} V; {self.command} writes it")
        return found[0]


def close(a, b):
    return abs(a - b) < 1e-6


RUN_KINDS = ("delay", "toggle", "supply current", "static current")
RATING_NAMES = [(figure, name) for figure, name, _, _ in ratings.ratings(ratings.Card("", "", 0, 0, 0, 0, ""), 1)]


def hbt_names(header):
    return [column[:-len("_vce_v")] for column in header if re.fullmatch(r"Q\w*_vce_v", column)]


def side_of(text, where):
    """A side as the sweep writes it ("A2=1 B=0") as {input: bit}; anything else fails, naming WHERE."""
    side = {}
    for word in text.split():
        name, equals, bit = word.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or bit not in ("0", "1") or name in side:
            raise NabixError(f"{where}: side {text!r} is not a list of INPUT=0 or INPUT=1")
        side[name] = int(bit)
    return side


def check_side(model, pin, text, where):
    """The side of a row that switches PIN: one of the assignments under which PIN alone moves Y in MODEL."""
    if pin not in model.inputs:
        raise NabixError(f"{where}: pin {pin!r} is not an input of {model.name}")
    side = side_of(text, where)
    if side not in [found for found, _ in model.sides(pin)]:
        raise NabixError(f"{where}: {pin} does not move {model.output} alone with {text or 'no side'}")
    return side


def read_sweep(path, model, command="make sweep"):
    """One sweep CSV of the cell MODEL (a cellmodel.Cell): its runs, toggle rates, currents and HBT peaks; a garbled line
    fails, naming it and COMMAND, the make target that writes the sweep."""
    path = Path(path)
    if not path.is_file():
        raise UsageError(f"{path}: sweep not found; {command} writes it")
    try:
        lines = text_of(path).splitlines()
    except NabixError as err:
        raise UsageError(str(err)) from None
    rows = list(csv.reader(lines))
    if not rows:
        raise NabixError(f"{path}: empty; {command} writes it")
    header = rows[0]
    missing = [c for c in BASE_COLUMNS + ["side", "out_of_rating"] + RESULT_COLUMNS if c not in header]
    if missing:
        raise NabixError(f"{path}:1: no column {missing[0]}; not a sweep of this nabix, {command} writes it")
    names = hbt_names(header)
    for name in names:
        columns = [figure_column(name, figure) for figure in HBT_FIGURES]
        columns += [rating_column(name, figure, rating) for figure, rating in RATING_NAMES]
        absent = [c for c in columns if c not in header]
        if absent:
            raise NabixError(f"{path}:1: no column {absent[0]}")

    sweep = Sweep(path, None, command=command)
    past = {}
    for number, values in enumerate(rows[1:], 2):
        if len(values) != len(header):
            raise NabixError(f"{path}:{number}: {len(values)} fields, the header has {len(header)}")
        row = dict(zip(header, values))
        kind = row["kind"]
        where = f"{path}:{number}"

        def value(key, required=True):
            text = row[key]
            if text == "":
                if required:
                    raise NabixError(f"{path}:{number}: {kind} row has no {key}")
                return None
            try:
                found = float(text)
            except ValueError:
                raise NabixError(f"{path}:{number}: {key} is {text!r}, not a number") from None
            if not math.isfinite(found):
                raise NabixError(f"{path}:{number}: {key} is {text}")
            return found

        if kind == "sources":
            if sweep.sources is not None:
                raise NabixError(f"{path}:{number}: a second sources row")
            sweep.sources = {key: row[key] for key in ("record_sha256", "netlist_sha256", "commit")}
            if not all(sweep.sources.values()):
                raise NabixError(f"{path}:{number}: the sources row lacks a digest or the commit")
        elif kind == "delay":
            side = check_side(model, row["pin"], row["side"], where)
            point = (row["pin"], side, value("vdd"), value("load_pf"))
            if any((r["pin"], r["side"], r["vdd"], r["load_pf"]) == point for r in sweep.delays):
                raise NabixError(f"{where}: a second delay row of {row['pin']} with {row['side'] or 'no side'} at "
                                 f"{row['vdd']} V and {row['load_pf']} pF")
            sweep.delays.append({"pin": row["pin"], "side": side, "side_text": row["side"],
                                 "vdd": value("vdd"), "load_pf": value("load_pf"),
                                 **{key: value(key, False) for key in ("tplh_ps", "tphl_ps", "tpd_ps")},
                                 **{key: value(key) for key in ("own_high", "own_low", "cycle_charge_pc")}})
        elif kind == "supply current":
            check_side(model, row["pin"], row["side"], where)
            sweep.supply = {"vdd": value("vdd"), "freq_mhz": value("freq_mhz"), "current_ua": value("current_ua")}
        elif kind == "static current":
            if row["side"]:
                raise NabixError(f"{where}: static current row with side {row['side']!r}, where every state is held")
            sweep.static.setdefault(value("vdd"), {"states": {}})["worst_na"] = value("current_ua") * 1e3
        elif kind.startswith("static state "):
            state = kind.removeprefix("static state ")
            if not re.fullmatch(r"[01]+", state):
                raise NabixError(f"{path}:{number}: unknown kind {kind!r}")
            sweep.static.setdefault(value("vdd"), {"states": {}})["states"][state] = value("current_ua") * 1e3
        elif kind == "toggle rate":
            figure = {"rails": "rails", "own swing": "own"}.get(row["figure"])
            if figure is None or row["greater"] not in ("yes", "no") or not row["pin"]:
                raise NabixError(f"{path}:{number}: toggle rate row with figure {row['figure']!r}, greater "
                                 f"{row['greater']!r} and pin {row['pin']!r}")
            if row["side"]:
                check_side(model, row["pin"], row["side"], where)
            rate = value("freq_mhz", False)
            entry = sweep.toggles.setdefault(value("vdd"), {"pin": row["pin"], "own_low": value("own_low"),
                                                            "own_high": value("own_high")})
            if figure in entry:
                raise NabixError(f"{path}:{number}: a second {row['figure']} toggle rate at {row['vdd']} V")
            entry[figure] = Toggle(rate_hz=None if rate is None else rate * 1e6, greater=row["greater"] == "yes",
                                   reason=row["reason"])
        elif kind == "toggle":
            check_side(model, row["pin"], row["side"], where)
        else:
            raise NabixError(f"{path}:{number}: unknown kind {kind!r}")

        if kind in RUN_KINDS:
            sweep.runs += 1
            for name in names:
                peaks = sweep.hbts.setdefault(name, {})
                for figure in HBT_FIGURES:
                    found = value(figure_column(name, figure))
                    peaks[figure] = max(peaks.get(figure, found), found)
                for figure, rating in RATING_NAMES:
                    limit = value(rating_column(name, figure, rating))
                    over = value(figure_column(name, figure)) > limit
                    key = (name, figure, rating)
                    count = past.get(key, (limit, 0))[1]
                    past[key] = (limit, count + over)

    if sweep.sources is None:
        raise NabixError(f"{path}: no sources row, so the netlists it ran on are unknown; {command} writes it")
    if sweep.supply is None:
        raise NabixError(f"{path}: no supply current row; {command} writes it")
    for vdd, entry in sweep.toggles.items():
        if "rails" not in entry or "own" not in entry:
            raise NabixError(f"{path}: the toggle rates at {vdd:g} V lack a figure")
    for vdd, entry in sweep.static.items():
        if "worst_na" not in entry:
            raise NabixError(f"{path}: static states at {vdd:g} V without their static current row; {command} "
                             "writes it")
    for name in names:
        sweep.ratings[name] = [(figure, rating, *past[(name, figure, rating)]) for figure, rating in RATING_NAMES]
    return sweep


def figure_column(name, figure):
    return f"{name}_{figure}_{'ma' if figure == 'ic' else 'v'}"


def rating_column(name, figure, rating):
    return f"{name}_{figure}_{rating.replace(' ', '_')}_{'ma' if figure == 'ic' else 'v'}"


def refuse_stale(cell, sweep, root):
    """A sweep made on other views than the current build fails, naming the rival and the command that sweeps it."""
    record = Path(root) / BUILD / "gds" / f"{cell}.sources.json"
    netlist = Path(root) / BUILD / "extracted" / f"{cell}.spice"
    why = gen.stale(cell, root)
    if why:
        why = f"the build of {cell} is not current ({why})"
    elif gen.digest(record) != sweep.sources["record_sha256"]:
        why = f"{sweep.path} ran on views that {record} no longer records"
    elif gen.digest(netlist) != sweep.sources["netlist_sha256"]:
        why = f"{sweep.path} ran on another {netlist}"
    if why:
        raise NabixError(f"{cell}: {why}; {sweep.command} sweeps the current views")


# CDL, LEF AND LIBERTY
def lef_size(path, cell):
    """Width and height of MACRO CELL in a LEF file, in um."""
    path = Path(path)
    if not path.is_file():
        raise UsageError(f"{path}: LEF not found; make views copies it from build/lef")
    text = text_of(path)
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise NabixError(f"{path}: no SIZE of MACRO {cell}")
    try:
        return float(size.group(1)), float(size.group(2))
    except ValueError:
        raise NabixError(f"{path}: SIZE {size.group(1)} BY {size.group(2)} is not a size") from None


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise UsageError(f"{path}: Liberty not found; make views copies it from build/lib")
    try:
        return parse_liberty(text_of(path))
    except NabixError:
        raise
    except Exception as err:
        raise NabixError(f"{path}: not a Liberty file ({str(err).splitlines()[0][:120]})") from None


def left_out(path):
    """The cells that a Liberty of nabix lib leaves out, with the finding that its header gives for each."""
    text = text_of(Path(path)) if Path(path).is_file() else ""
    return dict(re.findall(r"Left out: (\w+), because (.*?)(?=\. Left out: |\";)", text))


def pin_capacitance(library_group, path, cell, pins):
    """Capacitance of each input of CELL in a parsed Liberty, in pF; none for a cell that its header leaves out."""
    if cell in left_out(path):
        return {}
    try:
        group = library_group.get_group("cell", cell)
    except Exception:
        group = None
    if group is None:
        raise NabixError(f"{path}: no cell {cell}")
    found = {}
    for pin in pins:
        try:
            found[pin] = float(group.get_group("pin", pin)["capacitance"])
        except Exception:
            raise NabixError(f"{path}: cell {cell} has no capacitance on pin {pin}") from None
    return found


# THE STUDY'S INPUTS
@dataclass
class Column:
    """One chosen corner, read at its own supply from the sweep of the corner with its models and temperature."""
    corner: locked.Corner
    swept: str                         # the corner whose sweep serves it
    command: str                       # the make target that writes that sweep
    liberty: Path                      # the committed Liberty, from the root

    @property
    def name(self):
        return self.corner.name

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def heading(self):
        return f"{self.name} ({self.vdd:g} V)"


def chosen_columns(names, root="."):
    """The locked corners NAMES in the order of the locked files; an unknown or repeated name is a usage error."""
    root = Path(root)
    chosen = locked.chosen_corners(list(names), root)
    seen = set()
    for corner in chosen:
        if corner.name in seen:
            raise UsageError(f"corner {corner.name} given twice")
        seen.add(corner.name)
    order = list(locked.corners(root))
    signed_off = locked.corners(root, full=False)
    columns = []
    for corner in sorted(chosen, key=lambda c: order.index(c.name)):
        swept = locked.swept_corner(corner.name, root)
        command = "make sweep" if swept in signed_off else "make corners"
        columns.append(Column(corner, swept, command, locked.liberty_of(corner.name, root).relative_to(root)))
    return columns


def swept_of(columns):
    """The swept corners that serve COLUMNS, each once, in the columns' order."""
    return list(dict.fromkeys(c.swept for c in columns))


def report_folder(columns, root="."):
    """Where the datasheets and the study of COLUMNS go. Only CI's pair and the full set are committed, so that a
    partial set never replaces either."""
    root = Path(root)
    names = {c.name for c in columns}
    if names == set(locked.corners(root, full=False)):
        return root / "reports"
    if names == set(locked.corners(root)):
        return root / "reports" / "corners"
    return root / BUILD / "report" / "corners"


@dataclass
class Rival:
    cell: str
    function: str
    ports: list
    inputs: list
    devices: list
    size: tuple
    sweeps: dict                       # swept corner: Sweep
    reruns: dict                       # swept corner: Sweep, when the sweep ran twice
    capacitance: dict                  # corner: {pin: pF}
    settled: dict = field(default_factory=dict)     # corner: settled current by state
    receiver: dict = field(default_factory=dict)    # corner: {level: figures}

    @property
    def area(self):
        return self.size[0] * self.size[1]

    def sweep(self, column):
        return self.sweeps[column.swept]

    def own(self, column):
        """The toggle rates and own levels at the column's own supply."""
        return self.sweep(column).toggle(column.vdd)

    def reduced(self, column):
        return reaches_no_rail(self.own(column), column.vdd)


def largest_capacitance(rival, corner):
    """The largest input capacitance at CORNER as a table entry; a cell left out of that Liberty says so."""
    found = rival.capacitance[corner]
    return f"{max(found.values()):.4f}" if found else "left out of the Liberty"


def reaches_no_rail(entry, vdd):
    return short_of_the_rails(entry["own_low"], entry["own_high"], vdd)


def function_text(cell):
    if cell.gate:
        symbol = {"nand": "&", "and": "&", "nor": "|", "or": "|"}.get(cell.gate)
        body = f" {symbol} ".join(cell.inputs) if symbol else cell.inputs[0]
        inverted = cell.gate in ("nand", "nor", "not")
        return f"{cell.output} = {'!(' if inverted else '('}{body})"
    return f"{cell.output} = {written(cell.expression, top=True)}"


def gather(family, root=".", log=print, corner_names=("typ", "slow")):
    """Every input of the report, checked before anything runs; raises for the first missing or stale one."""
    root = Path(root)
    if family not in library.FAMILIES:
        raise UsageError(f"{family}: not a family (known: {', '.join(library.FAMILIES)})")
    columns = chosen_columns(corner_names, root)
    swept = {c.swept: c.command for c in columns}
    kit = reference.kit_cell(family)
    cells = library.resolve(family, root)
    if family in PAIRS:
        absent = [cell for cell in PAIRS[family] if cell not in cells]
        if absent:
            raise UsageError(f"{absent[0]}: not drawn, and the {family} study sets {' beside '.join(PAIRS[family])}")
    reference.kit_files()
    libraries = {c.name: read_liberty(root / c.liberty) for c in columns}
    rivals = []
    for cell in cells:
        model = read_cell(cell, root)
        if not reference.same_function(kit, model):
            raise NabixError(f"{cell}: {function_text(model)} is not the function of the kit's {kit.name}, "
                             f"{kit.function} with {model.inputs} as {[kit.names.get(p) for p in model.inputs]}")
        devices = read_devices(root / "cells" / cell / f"{cell}.cdl", cell)
        size = lef_size(root / "lef" / f"{cell}.lef", cell)
        capacitance = {c.name: pin_capacitance(libraries[c.name], root / c.liberty, cell, model.inputs)
                       for c in columns}
        sweeps, reruns = {}, {}
        for name, command in swept.items():
            folder = root / BUILD / "sweep" / cell
            sweeps[name] = read_sweep(folder / f"{name}.csv", model, command)
            if (folder / f"{name}.rerun.csv").exists():
                reruns[name] = read_sweep(folder / f"{name}.rerun.csv", model, command)
        for sweep in [*sweeps.values(), *reruns.values()]:
            refuse_stale(cell, sweep, root)
        rivals.append(Rival(cell, function_text(model), model.ports, model.inputs, devices, size, sweeps, reruns,
                            capacitance))
        log(f"nabix report: {cell}: read the sweep at {', '.join(swept)}")

    # a rerun is compared only where every rival has one; make corners sweeps fast once and keeps a current sweep
    for name, command in swept.items():
        having = [r.cell for r in rivals if name in r.reruns]
        if having and len(having) < len(rivals):
            lacking = next(r.cell for r in rivals if name not in r.reruns)
            how = command if command == "make sweep" else f"nabix sweep {family} --corners {name} --repeat"
            raise NabixError(f"{lacking}: no rerun at {name}, where {having[0]} has one; {how} reruns every rival "
                             "there")

    for rival in rivals:
        for name in swept:
            sweep = rival.sweeps[name]
            for vdd in TOGGLE_SUPPLIES:
                sweep.toggle(vdd)
                sweep.delay(vdd, STUDY_LOAD_PF)
            for load in LOADS_PF:
                sweep.delay(LOAD_SWEEP_VDD, load)
        for column in columns:
            sweep = rival.sweep(column)
            sweep.delay(column.vdd, STUDY_LOAD_PF)
            sweep.toggle(column.vdd)
            sweep.worst_static(column.vdd)
    return rivals, columns


# SIMULATIONS: THE KIT'S CELL, THE RECEIVER AND THE SETTLED CURRENTS
def receiver_levels(rivals, column):
    """The receiver's input levels at COLUMN: both rails and the own levels of each rival that reaches no rail."""
    levels = [0.0, column.vdd]
    for rival in rivals:
        if rival.reduced(column):
            entry = rival.own(column)
            levels += [entry["own_low"], entry["own_high"]]
    return levels


def simulate(rivals, columns, family="nand3", root=".", log=print):
    root = Path(root)
    folder = root / BUILD / "report" / "run"
    begun = clock.monotonic()
    found = {"reference": reference.reference_delays(folder / "reference", family, log=log),
             "kit_liberty": reference.kit_liberty(family=family)}
    log(f"nabix report: {found['reference']['cell']} simulated at {reference.KIT_VDD} V")
    runs = found["reference"]["runs"]
    # the receiver and the settled currents stand in the NAND3 study alone
    for column in [] if family in PAIRS else columns:
        levels = receiver_levels(rivals, column)
        points = reference.receiver(column.corner, column.vdd, levels, folder / f"receiver_{column.name}", root=root,
                                    log=log)
        runs += len(points)
        by_level = {point["input_v"]: point for point in points}
        for rival in rivals:
            rival.receiver[column.name] = by_level
            if rival.cell in SETTLED_RIVALS:
                rival.settled[column.name] = reference.settled_current(
                    rival.cell, column.corner, column.vdd, folder / f"settled_{rival.cell}_{column.name}", root=root,
                    log=log)
                runs += len(rival.settled[column.name]["states"])
        log(f"nabix report: receiver and settled currents at {column.name}, {column.vdd:g} V")
    found["runs"] = runs
    found["seconds"] = clock.monotonic() - begun
    return found


# FIGURES OF ONE RIVAL AT ONE CORNER
def energy_pj(row, vdd):
    """Energy drawn from VDD per output transition: the charge of one fall and one rise times VDD, halved."""
    return row["cycle_charge_pc"] * vdd / 2


def delay_ranking(rivals, column):
    """Rivals by mean delay at the column's own supply, fastest first; no transition ranks last, ties share a place."""
    figures = {r.cell: r.sweep(column).delay(column.vdd, STUDY_LOAD_PF)["tpd_ps"] for r in rivals}

    def key(item):
        return (item[1] is None, item[1] or 0.0)

    ordered = sorted(figures.items(), key=key)
    found, previous, place = [], None, 0
    for index, item in enumerate(ordered):
        if key(item) != previous:
            place, previous = index + 1, key(item)
        found.append((place, item[0], item[1]))
    return found


def number_text(value, form="{:.0f}", missing="no transition"):
    return missing if value is None else form.format(value)


def rate_text(toggle):
    if toggle.rate_hz is None:
        return "none"
    return f"{'> ' if toggle.greater else ''}{toggle.rate_hz / 1e6:.4g} MHz"


def commits(rivals):
    return sorted({s.sources["commit"] for r in rivals for s in r.sweeps.values()})


def commands_text(columns):
    """The make targets that wrote the sweeps of COLUMNS, as the generated notes name them."""
    return " and ".join(f"`{command}`" for command in dict.fromkeys(c.command for c in columns))


def supply_label(text):
    """A figure defined at the stated-frequency supply, whatever the corner's own."""
    return f"{text} at {STATED_HZ / 1e6:g} MHz and {STATED_VDD:g} V"


# DATASHEET TEXT
def datasheet(rival, columns, simulated, sweep_commits):
    reference_delays, kit = simulated["reference"], simulated["kit_liberty"]
    swept = swept_of(columns)
    lines = [f"# {rival.cell}", "",
             f"Generated by `nabix report` from the sweep of commit {', '.join(sweep_commits)} "
             f"({commands_text(columns)}), the committed Liberty, LEF and CDL. Every figure is from the extracted "
             "netlist at the corner named, read at that corner's own supply, which its column gives, and "
             f"{STUDY_LOAD_PF:g} pF unless a row says otherwise. The PDF page is build/report/{rival.cell}.pdf.", "",
             f"Function: {rival.function}.", "", TOPOLOGY.get(rival.cell, ""), ""]

    lines += ["## Ports", "", "| port | direction | " + " | ".join(f"capacitance at {c.name}, {c.vdd:g} V (pF)"
                                                                  for c in columns) + " |",
              "|---|---|" + "---|" * len(columns)]
    for port, direction in rival.ports:
        caps = [f"{rival.capacitance[c.name][port]:.4f}" if port in rival.capacitance[c.name] else
                ("left out" if port in rival.inputs else "") for c in columns]
        lines.append(f"| {port} | {direction} | " + " | ".join(caps) + " |")
    lines += ["", "Input capacitance comes from each corner's Liberty, at that corner's own supply. The benches drive "
              "the inputs with ideal ramps, so a wide input stage costs nothing in the delay figures.", ""]

    lines += ["## Devices", "", f"From cells/{rival.cell}/{rival.cell}.cdl.", "",
              "| device | model | nets | W (um) | L (um) | ng | Nx |", "|---|---|---|---|---|---|---|"]
    for device in rival.devices:
        if "nx" in device:
            lines.append(f"| {device['name']} | {device['model']} | {' '.join(device['nets'])} | | | | {device['nx']} |")
        else:
            lines.append(f"| {device['name']} | {device['model']} | {' '.join(device['nets'])} | "
                         f"{device['w_um'] * device['m']:.2f} | {device['l_um']:.2f} | {device['ng'] * device['m']} | |")
    lines += ["", f"Area: {rival.size[0]:.2f} x {rival.size[1]:.2f} um = {rival.area:.2f} um2 (lef/{rival.cell}.lef).", ""]

    kit_cell = reference_delays["cell"]
    head = ["figure", *[c.heading for c in columns], f"{kit_cell} ({KIT_VDD:g} V, typ)"]
    lines += ["## Figures", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    delays = {c.name: rival.sweep(c).delay(c.vdd, STUDY_LOAD_PF) for c in columns}
    own = {c.name: rival.own(c) for c in columns}

    def row(name, values, kit_value="not run"):
        lines.append(f"| {name} | " + " | ".join(values) + f" | {kit_value} |")

    row("slowest input", [delays[c.name]["pin"] for c in columns], reference_delays["slowest"])
    row("other inputs of the slowest input", [delays[c.name]["side_text"] or "none" for c in columns],
        reference_delays["side_text"] or "none")
    for key, name in (("tplh_ps", "tpLH (ps)"), ("tphl_ps", "tpHL (ps)"), ("tpd_ps", "mean delay (ps)")):
        row(name, [number_text(delays[c.name][key]) for c in columns], f"{reference_delays[key]:.0f}")
    row("toggle rate rail to rail", [rails_text(own[c.name], c.vdd) for c in columns])
    row("toggle rate at own swing", [own_swing_text(own[c.name]) for c in columns])
    row(f"{supply_label('mean supply current')} (uA)", [f"{rival.sweep(c).supply['current_ua']:.1f}" for c in columns])
    row("energy per transition (pJ)", [f"{energy_pj(delays[c.name], c.vdd):.3f}" for c in columns])
    row("worst static current, each state held 2 us (nA)",
        [f"{rival.sweep(c).worst_static(c.vdd)['worst_na']:.3g}" for c in columns])
    if rival.settled:
        row("worst settled static current, operating point (nA)",
            [f"{rival.settled[c.name]['worst_na']:.3g} (state {rival.settled[c.name]['worst_state']})"
             for c in columns])
    row("largest input capacitance (pF)", [largest_capacitance(rival, c.name) for c in columns],
        f"{max(p['capacitance_pf'] for p in kit['pins'].values()):.4f}")
    row("area (um2)", [f"{rival.area:.2f}" for _ in columns], f"{kit['area_um2']:.2f}")
    pin = reference_delays["slowest"]
    arc = reference.liberty_arc(kit, pin, reference_delays["side"])
    condition = f" when {arc['condition']}" if arc["condition"] else ""
    lines += ["", f"The slowest input is the one with the largest mean delay over every input and every assignment of "
              f"the other inputs under which it alone moves Y. The {kit_cell} column is the kit's cell at its own "
              f"{KIT_VDD:g} V and typ, simulated from the kit's SPICE netlist on the same bench, ramp and 0.2 pF load. "
              "It has no wiring parasitics, because sign-off extracts only our cells and a kit cell may not enter the "
              "library. Its area and input capacitance come from the kit's typ Liberty, which gives "
              f"{arc['cell_rise_ps']:.0f} ps (tpLH) and {arc['cell_fall_ps']:.0f} ps (tpHL) for input {pin}{condition} "
              "at 0.2 pF.", ""]

    lines += toggle_section(rival, swept)
    lines += side_section(rival, swept)
    lines += static_section(rival, columns)
    lines += hbt_section(rival, swept)

    lines += ["## Delay against load", "", f"Mean delay of the slowest input at {LOAD_SWEEP_VDD:g} V at every corner "
              "(ps).", "", "| load (pF) | " + " | ".join(swept) + " |", "|---|" + "---|" * len(swept)]
    for load in LOADS_PF:
        lines.append(f"| {load:g} | " + " | ".join(number_text(rival.sweeps[s].delay(LOAD_SWEEP_VDD, load)["tpd_ps"])
                                                   for s in swept) + " |")
    supplies = sorted({r["vdd"] for r in rival.sweeps[swept[0]].delays if close(r["load_pf"], STUDY_LOAD_PF)})
    lines += ["", "## Delay against supply", "", f"Mean delay of the slowest input at {STUDY_LOAD_PF:g} pF (ps).", "",
              "| VDD (V) | " + " | ".join(swept) + " |", "|---|" + "---|" * len(swept)]
    for vdd in supplies:
        lines.append(f"| {vdd:g} | " + " | ".join(number_text(rival.sweeps[s].delay(vdd, STUDY_LOAD_PF)["tpd_ps"])
                                                  for s in swept) + " |")
    return "\n".join(lines) + "\n"


def own_swing_text(entry):
    return f"{rate_text(entry['own'])} ({volts(entry['own_low'])} to {volts(entry['own_high'])} V)"


def rails_text(entry, vdd):
    if entry["rails"].rate_hz is not None:
        return rate_text(entry["rails"])
    if reaches_no_rail(entry, vdd):
        return f"none (Y swings from {volts(entry['own_low'])} to {volts(entry['own_high'])} V)"
    return f"none ({entry['rails'].reason})"


def short_rails_text(entry, vdd):
    if entry["rails"].rate_hz is None and reaches_no_rail(entry, vdd):
        return f"none, Y {volts(entry['own_low'])}-{volts(entry['own_high'])} V"
    return rate_text(entry["rails"])


def toggle_section(rival, swept):
    """The sweep's toggle table of each swept corner, at the same supplies whatever the corner's own."""
    lines = ["## Toggle rate against supply", "",
             f"Every sweep toggles the slowest input at {family_list([f'{v:g}' for v in TOGGLE_SUPPLIES])} V, so the "
             "corners compare at the same supplies here.", "",
             "| figure | " + " | ".join(swept) + " |", "|---|" + "---|" * len(swept)]
    for vdd in TOGGLE_SUPPLIES:
        entries = [rival.sweeps[s].toggle(vdd) for s in swept]
        lines.append(f"| toggle rate rail to rail at {vdd:g} V | " + " | ".join(rails_text(e, vdd) for e in entries)
                     + " |")
        lines.append(f"| toggle rate at own swing at {vdd:g} V | " + " | ".join(own_swing_text(e) for e in entries)
                     + " |")
    return lines + [""]


def side_section(rival, swept):
    """Every input and side at the sweep's side point, as the sweep ran each of them there."""
    found = {}
    for corner in swept:
        for row in rival.sweeps[corner].delays:
            if close(row["vdd"], SIDE_VDD) and close(row["load_pf"], SIDE_LOAD_PF):
                found.setdefault((row["pin"], row["side_text"]), {})[corner] = row
    lines = ["## Delay by input and side", "",
             f"tpLH / tpHL / mean delay (ps) at {SIDE_VDD:g} V and {SIDE_LOAD_PF:g} pF for each input, with the "
             "other inputs at each assignment under which it alone moves Y. The sweep runs every assignment at this "
             "point alone, so the table stays at this supply at every corner.", "",
             "| input | other inputs | " + " | ".join(swept) + " |", "|---|---|" + "---|" * len(swept)]
    for (pin, side), rows in found.items():
        values = [" / ".join(number_text(rows[c][key]) for key in ("tplh_ps", "tphl_ps", "tpd_ps")) if c in rows
                  else "not run" for c in swept]
        lines.append(f"| {pin} | {side or 'none'} | " + " | ".join(values) + " |")
    return lines + [""]


def static_section(rival, columns):
    count = len(rival.inputs)
    lines = ["## Static current", "",
             f"The run starts from 0 V, ramps the supply and the inputs up in 100 ns and holds state {'1' * count} "
             f"until 1 us. Each input state from {'0' * count} to {'1' * count} ({' '.join(rival.inputs)}) is then "
             "reached by an edge and held for 2 us, and the VDD current is averaged over the last 100 ns of each hold. "
             "This is the protocol of the locked static-current rows.", ""]
    if rival.settled:
        lines += ["Y of this rival still creeps after a 2 us hold, so the held figure is the tail of the load's "
                  "charge and depends on the state before it. The rival has no latch, so an operating point of each "
                  "state is valid, and its settled current stands beside the held one.", ""]
    head = ["state"] + [f"held at {c.name}, {c.vdd:g} V (nA)" for c in columns]
    if rival.settled:
        head += [f"settled at {c.name}, {c.vdd:g} V (nA)" for c in columns]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    held = {c.name: rival.sweep(c).worst_static(c.vdd)["states"] for c in columns}
    for state in sorted(held[columns[0].name]):
        values = [f"{held[c.name][state]:.3g}" for c in columns]
        if rival.settled:
            values += [f"{rival.settled[c.name]['states'][state]:.3g}" for c in columns]
        lines.append(f"| {state} | " + " | ".join(values) + " |")
    return lines + [""]


def hbt_section(rival, swept):
    if not rival.sweeps[swept[0]].hbts:
        return []
    lines = ["## HBT stress", "",
             "The peak of each figure over every run of the sweep, beside each rating of the npn13G2 model card and "
             f"the breakdown voltages of the {ratings.SPECIFICATION}. Every BiCMOS run is out of rating, so this "
             "table is part of the result.", "",
             "| HBT | figure | rating | " + " | ".join(f"peak at {c} | runs past at {c}" for c in swept) + " |",
             "|---|---|---|" + "---|---|" * len(swept)]
    lines += ["| " + " | ".join(row) + " |" for row in hbt_rows(rival, swept)]
    return lines + [""]


# THE STUDY
def study(rivals, columns, simulated, sweep_commits, root="."):
    names = [r.cell for r in rivals]
    by_cell = {r.cell: r for r in rivals}
    swept = swept_of(columns)
    lines = ["# NAND3 study", "",
             f"Generated by `nabix report` from the sweep of commit {', '.join(sweep_commits)} "
             f"({commands_text(columns)}) and the committed Liberty, LEF and CDL. Every rival was extracted by "
             "sign-off and swept on the same benches: a 100 ps (10-90%) input ramp on the slowest input, 0.2 pF on Y, "
             "delay from 50% to 50%. Each corner is read at its own supply, which its heading gives, from the sweep "
             "of the corner with its models and temperature.", ""]

    lines += ["## The answer: toggle rate rail to rail", "",
              "The toggle rate is the highest input frequency at which Y settles within 10% of each rail in every "
              "judged cycle. A rival whose Y stops short of a rail has no such rate and is listed after the ranking with "
              "its swing.", ""]
    for column in columns:
        lines += [f"### {column.heading}", "", own_lines(rivals, column)[0], ""]
    lines += [f"### Every sweep at {family_list([f'{v:g}' for v in TOGGLE_SUPPLIES])} V", ""]
    for corner in swept:
        lines += [f"#### {corner}", "", *supply_lines(rivals, corner, 0), ""]

    lines += ["## Toggle rate at own swing, and what it costs a receiver", "",
              "The toggle rate at own swing judges Y within 10% of its own swing, between the levels that Y reaches "
              "10 ns after each edge. A reduced swing costs the receiver: hv_inv_x1 with its input held at a rival's "
              "own low or high level draws static current from VDD. The receiver runs at each corner's own supply "
              "and models, solved as an operating point.", ""]
    for column in columns:
        lines += [f"### {column.heading}", "", own_lines(rivals, column)[1]]
        receiver = rivals[0].receiver[column.name]
        lines += ["", f"| input of hv_inv_x1 at {column.vdd:g} V | level (V) | VDD current | output (V) |",
                  "|---|---|---|---|"]
        for label, level in [("VSS", 0.0)] + [
                (f"{r.cell} own {side}", r.own(column)[f"own_{side}"])
                for r in rivals if r.reduced(column) for side in ("low", "high")] + [("VDD", column.vdd)]:
            point = receiver[level]
            lines.append(f"| {label} | {level:.2f} | {current_text(point['current_ua'])} | {point['y_v']:.2f} |")
        lines.append("")
    lines += [f"### Every sweep at {family_list([f'{v:g}' for v in TOGGLE_SUPPLIES])} V", ""]
    for corner in swept:
        lines += [f"#### {corner}", "", *supply_lines(rivals, corner, 1), ""]

    lines += ["## Mean delay at 0.2 pF", "",
              "Mean of tpLH and tpHL at each corner's own supply on the slowest input. Conventional and QC BiCMOS "
              "cross 50% of VDD inside their reduced swing, so their delay is not that of a full-swing edge.", ""]
    for column in columns:
        ranked = delay_ranking(rivals, column)
        lines.append(f"- {column.heading}: " + ", ".join(f"{place}. {cell} ({number_text(tpd)} ps)"
                                                         for place, cell, tpd in ranked) + ".")
    reference_delays = simulated["reference"]
    lines += [f"- {reference_delays['cell']} at its own {KIT_VDD:g} V and typ, on the same bench without wiring "
              f"parasitics: {reference_delays['tpd_ps']:.0f} ps (input {reference_delays['slowest']}).", ""]

    first = columns[0]
    lines += ["## Costs", "",
              f"At {first.heading} unless named. Energy per transition is the VDD charge of one fall and one rise at "
              "the corner's own supply and 0.2 pF, times VDD, halved. Input capacitance is the largest input's, from "
              "the Liberty at the corner's own supply.", ""]
    head = ["rival", "area (um2)", f"input capacitance at {first.name} (pF)", "energy per transition (pJ)",
            f"{supply_label('supply current')} (uA)", "static current, held 2 us (nA)", "static current, settled (nA)"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for rival in rivals:
        sweep = rival.sweep(first)
        settled = f"{rival.settled[first.name]['worst_na']:.3g}" if rival.settled else "same as held"
        lines.append(f"| {rival.cell} | {rival.area:.2f} | {largest_capacitance(rival, first.name)} | "
                     f"{energy_pj(sweep.delay(first.vdd, STUDY_LOAD_PF), first.vdd):.3f} | "
                     f"{sweep.supply['current_ua']:.1f} | {sweep.worst_static(first.vdd)['worst_na']:.3g} | "
                     f"{settled} |")
    kit = simulated["kit_liberty"]
    lines += [f"| {kit['cell']} (kit, {KIT_VDD:g} V) | {kit['area_um2']:.2f} | "
              f"{max(p['capacitance_pf'] for p in kit['pins'].values()):.4f} | not run | not run | not run | not run |",
              ""]
    if any(r.settled for r in rivals):
        lines += ["Conventional and QC BiCMOS leave Y creeping after a 2 us hold, so their held figure is the load's "
                  "charging tail and depends on the order of the states. They have no latch, so the settled figure "
                  "from an operating point is the one to compare with the static CMOS rivals.", ""]

    lines += ["## Rerun and corners", "", *rerun_lines(rivals, swept), ""]
    first_round = {c.name: {r.cell: {"toggles": r.sweep(c).toggles} for r in rivals} for c in columns}
    across = compare_corners(first_round, [c.name for c in columns], names)
    if across:
        lines.append("The corners rank the rivals differently:")
        lines += [f"- {text}" for text in across]
    else:
        lines.append("The corners rank the rivals alike at every toggle supply.")
    delays = {c.name: [cell for _, cell, _ in delay_ranking(rivals, c)] for c in columns}
    if any(delays[c.name] != delays[first.name] for c in columns):
        order = "; ".join(f"{c.heading} {', '.join(delays[c.name])}" for c in columns)
        lines += ["", f"By mean delay the corners disagree: {order}."]
    lines.append("")

    lines += paper_section(by_cell, swept)

    lines += ["## Not run", "", *other_corners(columns, "nabix report", root)]
    lines += [f"- The kit's {simulated['reference']['cell']} at any corner but typ, at our supplies, or for toggle "
              "rate, supply current and static current; its wiring parasitics, which sign-off does not extract for "
              "kit cells.",
              "- A receiver other than hv_inv_x1, and the receiver at any supply but each corner's own.",
              "- Input slopes other than the sweep's 100 ps ramp, and a driven input stage: the benches drive the "
              "inputs with ideal sources.",
              f"- The {family_list([family.upper() for family in PAIRS])} pairs, each of which has a study of its "
              f"own ({family_list([f'`nabix report {family}`' for family in PAIRS])}).", ""]
    lines.append(f"The report ran {simulated['runs']} ngspice analyses: the kit's cell, the receiver and the settled "
                 "currents.")
    return "\n".join(lines) + "\n"


def rerun_lines(rivals, swept):
    """The rerun's comparison at each swept corner that has one, and the corners that have none."""
    names = [r.cell for r in rivals]
    rerun = [s for s in swept if s in rivals[0].reruns]
    once = [s for s in swept if s not in rerun]
    commands = dict.fromkeys(rivals[0].sweeps[s].command for s in once)
    hint = ", and ".join(f"`{command}` {'reruns' if command == 'make sweep' else 'sweeps'} "
                        f"{family_list([s for s in once if rivals[0].sweeps[s].command == command])}"
                        + ("" if command == "make sweep" else " once") for command in commands)
    if not rerun:
        return [f"The sweep was not rerun, so no rerun is compared ({hint})."]
    first = {s: {r.cell: {"toggles": r.sweeps[s].toggles} for r in rivals} for s in rerun}
    second = {s: {r.cell: {"toggles": r.reruns[s].toggles} for r in rivals} for s in rerun}
    differences = compare_rounds(first, second, rerun, names)
    if differences:
        lines = ["The rerun in fresh ngspice sessions disagreed with the first run:"]
        lines += [f"- {text}" for text in differences]
    else:
        lines = ["The rerun in fresh ngspice sessions gave both rankings and every toggle figure again at "
                 + ("each corner." if not once else f"{family_list(rerun)}.")]
    if once:
        lines += ["", f"The sweep at {family_list(once)} was not rerun, so no rerun is compared there ({hint})."]
    return lines


def other_corners(columns, command, root="."):
    """The locked corners that COLUMNS leave out, as a line of the Not run list."""
    others = [name for name in locked.corners(root) if name not in {c.name for c in columns}]
    if not others:
        return []
    return [f"- The locked corners {family_list(others)}, which `{command} --corners` reads from the sweeps of "
            "`make sweep` and `make corners`."]


def family_list(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def supply_lines(rivals, corner, which):
    """One ranking line per toggle supply of the sweep at CORNER: rail to rail (0) or at own swing (1)."""
    return [ranking_lines({r.cell: r.sweeps[corner].toggle(vdd) for r in rivals}, vdd)[which] for vdd in TOGGLE_SUPPLIES]


def own_lines(rivals, column):
    """Both ranking lines at the column's own supply."""
    return ranking_lines({r.cell: r.own(column) for r in rivals}, column.vdd)


def current_text(value_ua):
    if abs(value_ua) >= 1e-3:
        return f"{value_ua:.3g} uA"
    if abs(value_ua) >= 1e-6:
        return f"{value_ua * 1e3:.3g} nA"
    return f"{value_ua * 1e6:.3g} pA"


def paper_section(by_cell, swept):
    conv, fcepd = by_cell.get("bc_nand3_conv"), by_cell.get("bc_nand3_fcepd")
    lines = ["## Beside the paper", "",
             "The paper (Tseng, Cheng and Wu, Feedback-Controlled Enhance-Pull-Down BiCMOS for Sub-3-V Digital "
             f"Circuit) gives FC-EPD {PAPER_GAIN:.0%} less propagation delay than conventional BiCMOS for a three-input "
             f"NAND at {STUDY_VDD:g} V and 0.2 pF. This is context, never a pass mark. Our figures below are read "
             f"at the same {STUDY_VDD:g} V from the sweep of each corner, whatever its own supply.", ""]
    if not conv or not fcepd:
        return lines + ["Both rivals are needed for the comparison, and one of them was not swept.", ""]
    for corner in swept:
        a = conv.sweeps[corner].delay(STUDY_VDD, STUDY_LOAD_PF)["tpd_ps"]
        b = fcepd.sweeps[corner].delay(STUDY_VDD, STUDY_LOAD_PF)["tpd_ps"]
        if a is None or b is None:
            lines.append(f"- {corner}: a rival has no transition, so no ratio.")
            continue
        change = (b - a) / a
        lines.append(f"- {corner}: conventional {a:.0f} ps, FC-EPD {b:.0f} ps, so FC-EPD's delay is "
                     f"{abs(change):.0%} {'below' if change < 0 else 'above'} conventional's.")
    lines += ["", "Our figures differ from the paper's for these reasons:",
              "- Each BiCMOS rival is sized for the toggle rate that it reports, within one gate-width budget. "
              "FC-EPD's FBI2 is sized to finish the rising edge at its toggle rate, not for the 50% crossing.",
              "- Conventional BiCMOS swings from about Vbe to VDD - Vbe, and its 50% crossing lies inside that swing, "
              "so its delay counts a shorter edge than FC-EPD's full-swing one.",
              "- The paper's devices and process are not SG13G2's thick-oxide MOS and npn13G2, and the paper's "
              "figures are missing from its text copy, so its conventional gate's sizes are unknown.", ""]
    return lines


# THE STUDY OF A PAIR: THE FC-EPD GATE AGAINST THE STATIC CMOS CELL
def ratio(gate, cell):
    """GATE's figure over CELL's; none where either is missing or zero."""
    if gate is None or cell is None or cell == 0:
        return None
    return gate / cell


def ratio_text(value):
    return "none" if value is None else f"{value:.3g}"


def rate_of(entry):
    """A rail-to-rail rate in MHz that a ratio can take: none where the search found none or only a bound."""
    toggle = entry["rails"]
    return None if toggle.rate_hz is None or toggle.greater else toggle.rate_hz / 1e6


def pair_supplies(column):
    """The toggle supplies of a pair table: the sweep's table and the column's own supply."""
    return sorted({*TOGGLE_SUPPLIES, column.vdd})


def pair_figures(rival, column):
    """The study's figures of one cell at COLUMN, each with the run that made it."""
    sweep = rival.sweep(column)
    delay = sweep.delay(column.vdd, STUDY_LOAD_PF)
    run = f"`{sweep.command}` on {sweep.sources['commit']}, {column.swept}"
    found = {"slowest input": (f"{delay['pin']} ({delay['side_text'] or 'no other input'})", None, run)}
    for key, name in (("tplh_ps", "tpLH (ps)"), ("tphl_ps", "tpHL (ps)"), ("tpd_ps", "mean delay (ps)")):
        found[name] = (number_text(delay[key]), delay[key], run)
    for vdd in pair_supplies(column):
        entry = sweep.toggle(vdd)
        found[f"toggle rate rail to rail at {vdd:g} V"] = (rails_text(entry, vdd), rate_of(entry), run)
    energy = energy_pj(delay, column.vdd)
    found["energy per transition (pJ)"] = (f"{energy:.3f}", energy, run)
    current = sweep.supply["current_ua"]
    found[f"{supply_label('supply current')} (uA)"] = (f"{current:.1f}", current, run)
    static = sweep.worst_static(column.vdd)["worst_na"]
    found["static current, worst state held 2 us (nA)"] = (f"{static:.3g}", static, run)
    capacitance = max(rival.capacitance[column.name].values(), default=None)
    found["largest input capacitance (pF)"] = (largest_capacitance(rival, column.name), capacitance,
                                               str(column.liberty))
    found["area (um2)"] = (f"{rival.area:.2f}", rival.area, f"lef/{rival.cell}.lef")
    return found


def kit_figures(simulated):
    """The kit cell's figures beside the pair, at its own supply and typ."""
    delays, kit = simulated["reference"], simulated["kit_liberty"]
    run = f"`nabix report`, kit netlist at {KIT_VDD:g} V"
    found = {"slowest input": (f"{delays['slowest']} ({delays['side_text'] or 'no other input'})", run)}
    for key, name in (("tplh_ps", "tpLH (ps)"), ("tphl_ps", "tpHL (ps)"), ("tpd_ps", "mean delay (ps)")):
        found[name] = (f"{delays[key]:.0f}", run)
    found["largest input capacitance (pF)"] = (f"{max(p['capacitance_pf'] for p in kit['pins'].values()):.4f}",
                                               "kit typ Liberty")
    found["area (um2)"] = (f"{kit['area_um2']:.2f}", "kit typ Liberty")
    return found


def pair_table(cell, gate, column, simulated=None):
    """One row per figure: the CMOS cell, the gate, the gate over the cell, the kit cell where given, and the runs."""
    ours, theirs = pair_figures(cell, column), pair_figures(gate, column)
    kit = kit_figures(simulated) if simulated else None
    head = ["figure", cell.cell, gate.cell, f"{gate.cell} / {cell.cell}"]
    if kit:
        head.append(f"{simulated['reference']['cell']} ({KIT_VDD:g} V, typ)")
    head.append("run")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, (text, value, run) in ours.items():
        gate_text, gate_value, gate_run = theirs[name]
        share = "" if name == "slowest input" else ratio_text(ratio(gate_value, value))
        runs = [run] if gate_run == run else [run, gate_run]
        if kit:
            kit_text, kit_run = kit.get(name, ("not run", None))
            runs += [kit_run] if kit_run else []
        row = [name, text, gate_text, share] + ([kit_text] if kit else []) + ["; ".join(runs)]
        lines.append("| " + " | ".join(row) + " |")
    return lines


def pair_study(family, rivals, columns, simulated, root="."):
    by_cell = {r.cell: r for r in rivals}
    cell, gate = (by_cell[name] for name in PAIRS[family])
    kit_cell = simulated["reference"]["cell"]
    lines = [f"# {family.upper()} study", "",
             f"Generated by `nabix report {family}` from the sweeps of {cell.cell} and {gate.cell} "
             f"({commands_text(columns)}), the committed Liberty and LEF, and the kit's {kit_cell}, which the report "
             "simulates itself. Both cells were extracted by sign-off and swept on the same benches: a 100 ps (10-90%) "
             f"input ramp, {STUDY_LOAD_PF:g} pF on Y, delay from 50% to 50%, on the slowest input with the other "
             "inputs at its slowest assignment. Each corner is read at its own supply, which its heading gives. The "
             "last column of each table names the run behind each figure.", "",
             f"{gate.cell} has {cell.cell}'s function, computed by a CMOS logic unit on node X, and the FC-EPD driver "
             f"of bc_nand3_fcepd drives Y. The ratio column is {gate.cell}'s figure over {cell.cell}'s, so a ratio "
             "above 1 in the toggle rate and below 1 in delay, energy, current, capacitance and area favours the "
             "FC-EPD gate.", ""]

    lines += ["## What the driver buys, and what it costs", ""]
    for column in columns:
        ours, theirs = pair_figures(cell, column), pair_figures(gate, column)

        def share(name):
            return ratio_text(ratio(theirs[name][1], ours[name][1]))

        rate = f"toggle rate rail to rail at {column.vdd:g} V"
        lines.append(f"- {column.name}, {column.vdd:g} V: {gate.cell} toggles rail to rail at {theirs[rate][0]} "
                     f"against {ours[rate][0]} ({share(rate)} times), with a mean delay of "
                     f"{theirs['mean delay (ps)'][0]} ps against {ours['mean delay (ps)'][0]} ps "
                     f"({share('mean delay (ps)')} times). It takes {share('area (um2)')} times the area, "
                     f"{share('energy per transition (pJ)')} times the energy per transition, "
                     f"{share('largest input capacitance (pF)')} times the input capacitance and "
                     f"{share('static current, worst state held 2 us (nA)')} times the static current.")
    lines.append("")

    for index, column in enumerate(columns):
        lines += [f"## {column.heading}", "",
                  f"At the corner's own {column.vdd:g} V and {STUDY_LOAD_PF:g} pF unless a row says otherwise."
                  + (f" The kit's {kit_cell} runs at its own {KIT_VDD:g} V and typ, on the same bench and load without "
                     "wiring parasitics." if index == 0 else ""), ""]
        lines += pair_table(cell, gate, column, simulated if index == 0 else None)
        lines.append("")

    lines += ["## Definitions", "",
              "- Energy per transition is the VDD charge of one fall and one rise at the corner's own supply and "
              f"{STUDY_LOAD_PF:g} pF, times VDD, halved.",
              f"- The supply current is the mean VDD current with the slowest input toggling at "
              f"{STATED_HZ / 1e6:g} MHz, at {STATED_VDD:g} V at every corner.",
              "- The static current is the worst of the input states, each held 2 us. "
              f"{gate.cell} has a latch (FBI1 and FBI2), so no operating point is solved for it.",
              "- Input capacitance is the largest input's, from the Liberty at the corner's own supply. Area is the "
              "LEF macro's SIZE.", ""]

    lines += ["## Not run", "", *other_corners(columns, f"nabix report {family}", root)]
    lines += [f"- The kit's {kit_cell} at any corner but typ, at our supplies, or for toggle rate, energy, supply "
              "current and static current, and its wiring parasitics.",
              "- The receiver's cost of a reduced swing, which the NAND3 study gives.",
              "- Input slopes other than the sweep's 100 ps ramp, and a driven input stage.", ""]
    lines.append(f"The report ran {simulated['runs']} ngspice analyses, all of them the kit's cell.")
    return "\n".join(lines) + "\n"


# PDF PAGES
def pages(rivals, columns, simulated, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.backends.backend_pdf import PdfPages

    written = []
    swept = swept_of(columns)
    folder.mkdir(parents=True, exist_ok=True)
    for rival in rivals:
        figure = pyplot.figure(figsize=(8.27, 11.69))
        grid = figure.add_gridspec(4, 2, height_ratios=[0.5, 2.4, 2.0, 1.7], width_ratios=[1.25, 1], hspace=0.25,
                                   wspace=0.05, left=0.06, right=0.97, top=0.95, bottom=0.05)
        head = figure.add_subplot(grid[0, :])
        head.axis("off")
        head.set_title(rival.cell, loc="left", fontsize=14, fontweight="bold")
        words = (f"{rival.function}. {TOPOLOGY.get(rival.cell, '')} Area {rival.size[0]:.2f} x {rival.size[1]:.2f} um "
                 f"= {rival.area:.2f} um2. Extracted netlists, 0.2 pF, 100 ps (10-90%) input ramp, slowest input.")
        head.text(0, 0.95, textwrap.fill(words, 140), va="top", fontsize=7)

        delays = {c.name: rival.sweep(c).delay(c.vdd, STUDY_LOAD_PF) for c in columns}
        reference_delays = simulated["reference"]
        rows = [["tpLH / tpHL / mean (ps)"] + [" / ".join(number_text(delays[c.name][k]) for k in
                                                          ("tplh_ps", "tphl_ps", "tpd_ps")) for c in columns]
                + [" / ".join(f"{reference_delays[k]:.0f}" for k in ("tplh_ps", "tphl_ps", "tpd_ps"))]]
        rows.append(["toggle rails"] + [short_rails_text(rival.own(c), c.vdd) for c in columns] + ["not run"])
        rows.append(["toggle own swing"] + [rate_text(rival.own(c)["own"]) for c in columns] + ["not run"])
        for vdd in TOGGLE_SUPPLIES:
            rows.append([f"toggle rails, {vdd:g} V"] + [short_rails_text(rival.sweep(c).toggle(vdd), vdd)
                                                       for c in columns] + ["not run"])
        rows.append([f"{supply_label('supply current')} (uA)"]
                    + [f"{rival.sweep(c).supply['current_ua']:.1f}" for c in columns] + ["not run"])
        rows.append(["energy per transition (pJ)"] + [f"{energy_pj(delays[c.name], c.vdd):.3f}" for c in columns]
                    + ["not run"])
        rows.append(["static, held 2 us (nA)"]
                    + [f"{rival.sweep(c).worst_static(c.vdd)['worst_na']:.3g}" for c in columns] + ["not run"])
        if rival.settled:
            rows.append(["static, settled (nA)"] + [f"{rival.settled[c.name]['worst_na']:.3g}" for c in columns]
                        + ["not run"])
        kit = simulated["kit_liberty"]
        rows.append(["input capacitance (pF)"] + [largest_capacitance(rival, c.name) for c in columns]
                    + [f"{max(p['capacitance_pf'] for p in kit['pins'].values()):.4f}"])
        rows.append(["area (um2)"] + [f"{rival.area:.2f}" for _ in columns] + [f"{kit['area_um2']:.2f}"])
        kit_head = f"{reference_delays['cell']} {KIT_VDD:g} V"
        share = 0.7 / (len(columns) + 1)
        table(figure.add_subplot(grid[1, 0]), ["at own supply, 0.2 pF", *[c.heading for c in columns], kit_head], rows,
              [0.3] + [share] * (len(columns) + 1))

        devices = [[d["name"], d["model"].removeprefix("sg13_"), " ".join(d["nets"]),
                    f"Nx={d['nx']}" if "nx" in d else f"{d['w_um'] * d['m']:.2f}/{d['l_um']:.2f}/{d['ng'] * d['m']}"]
                   for d in rival.devices]
        table(figure.add_subplot(grid[1, 1]), ["device", "model", "nets", "W/L/ng or Nx"], devices,
              [0.16, 0.26, 0.34, 0.24])

        hbts = hbt_rows(rival, swept)
        axis = figure.add_subplot(grid[2, :])
        if hbts:
            share = 0.6 / (2 * len(swept))
            table(axis, ["HBT", "figure", "rating"] + [f"{kind} at {c}" for c in swept for kind in ("peak", "runs past")],
                  hbts, [0.07, 0.1, 0.23] + [share] * (2 * len(swept)))
        else:
            axis.axis("off")
            axis.text(0, 0.9, "No HBT.", fontsize=8, va="top")

        plots = grid[3, :].subgridspec(1, 2, wspace=0.3)
        load_axis, supply_axis = figure.add_subplot(plots[0, 0]), figure.add_subplot(plots[0, 1])
        for corner in swept:
            sweep = rival.sweeps[corner]
            load_axis.plot(LOADS_PF, [nan_or(sweep.delay(LOAD_SWEEP_VDD, load)["tpd_ps"]) for load in LOADS_PF], "o-",
                           label=corner)
            supplies = sorted({r["vdd"] for r in sweep.delays if close(r["load_pf"], STUDY_LOAD_PF)})
            supply_axis.plot(supplies, [nan_or(sweep.delay(v, STUDY_LOAD_PF)["tpd_ps"]) for v in supplies], "o-",
                             label=corner)
        load_axis.set(xscale="log", xlabel="load (pF)", ylabel="mean delay (ps)", title=f"at {LOAD_SWEEP_VDD:g} V")
        supply_axis.set(xlabel="VDD (V)", ylabel="mean delay (ps)", title=f"at {STUDY_LOAD_PF:g} pF")
        for axis in (load_axis, supply_axis):
            axis.grid(True, which="both", alpha=0.3)
            axis.legend(fontsize=7)
            axis.title.set_fontsize(8)
            axis.tick_params(labelsize=7)
        path = folder / f"{rival.cell}.pdf"
        with PdfPages(path) as pdf:
            pdf.savefig(figure)
        pyplot.close(figure)
        written.append(path)
    return written


def hbt_rows(rival, swept):
    """One row per HBT, figure and rating, with the peak and the runs past the rating at each swept corner."""
    first = rival.sweeps[swept[0]]
    rows = []
    for name, items in first.ratings.items():
        for index, (figure, rating, limit, _) in enumerate(items):
            unit = "mA" if figure == "ic" else "V"
            row = [name, figure, f"{rating} {limit:.3g} {unit}"]
            for corner in swept:
                sweep = rival.sweeps[corner]
                count = sweep.ratings[name][index][3]
                row += [f"{sweep.hbts[name][figure]:.3g} {unit}", f"{count} of {sweep.runs}"]
            rows.append(row)
    return rows


def table(axis, head, rows, widths):
    """A table that fills AXIS from its top, one line per row."""
    axis.axis("off")
    height = min(1.0, 0.062 * (len(rows) + 1))
    drawn = axis.table(cellText=rows or [[""] * len(head)], colLabels=head, colWidths=widths, cellLoc="left",
                       bbox=[0, 1 - height, 1, height])
    drawn.auto_set_font_size(False)
    drawn.set_fontsize(6)


def nan_or(value):
    return float("nan") if value is None else value


# THE COMMAND
def report(family="nand3", root=".", log=print, corner_names=("typ", "slow")):
    """Checks every input, runs the kit's cell, the receiver and the settled currents, then writes the datasheets
    and the study of the locked corners CORNER_NAMES; writes nothing when an input is missing or stale."""
    root = Path(root)
    begun = clock.monotonic()
    rivals, columns = gather(family, root, log, corner_names)
    folder = report_folder(columns, root)
    simulated = simulate(rivals, columns, family, root, log)
    sweep_commits = commits(rivals)
    texts = {folder / "datasheets" / f"{r.cell}.md": datasheet(r, columns, simulated, sweep_commits) for r in rivals}
    if family in PAIRS:
        texts[folder / f"study_{family}.md"] = pair_study(family, rivals, columns, simulated, root)
    else:
        texts[folder / "study.md"] = study(rivals, columns, simulated, sweep_commits, root)
    written = pages(rivals, columns, simulated, root / BUILD / "report")
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    log(f"nabix report: {simulated['runs']} ngspice analyses in {simulated['seconds']:.0f} s, "
        f"{clock.monotonic() - begun:.0f} s in all")
    return written
