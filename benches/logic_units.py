import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

from nabix import cellmodel, decks, grid, locked, ngspice, spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "logic_units"
CSV = ROOT / "reports" / "logic_units.csv"
TABLE = ROOT / "doc" / "logic_units.rst"
VDD, LOAD_PF = 2.5, 0.2
WINDOW_NS = 15.0
JOBS = 4
COLUMNS = ["unit", "pin", "side", "x_fall_ps", "x_rise_ps", "y_fall_ps", "y_rise_ps", "input_ff"]


def edited(text, cell, swaps):
    """TEXT with each (pattern, replacement, count) of SWAPS made; a pattern found any other number of times fails."""
    for pattern, replacement, count in swaps:
        text, found = re.subn(pattern, replacement, text, flags=re.M)
        if found != count:
            sys.exit(f"{pattern!r} is found {found} times in {cell}'s schematic, not {count}")
    return text


# B'S PMOS AT THE VDD END OF ITS STACK, AS THE REVIEW PROBE HAD IT: A1 AND A2 FROM P TO X, B FROM VDD TO P
def b_at_supply(text):
    return edited(text, "bc_aoi21_fcepd", [(r"^MP1A P A1 VDD ", "MP1A X A1 P ", 1),
                                           (r"^MP1B P A2 VDD ", "MP1B X A2 P ", 1),
                                           (r"^MP1C X B P ", "MP1C P B VDD ", 1)])


# B'S NMOS AT THE VSS END: A1 AND A2 FROM X TO N, B FROM N TO VSS
def b_at_ground(text):
    return edited(text, "bc_oai21_fcepd", [(r"^MNB X B N VSS ", "MNB N B VSS VSS ", 1),
                                           (r"^MNA1 N A1 VSS VSS ", "MNA1 X A1 N VSS ", 1),
                                           (r"^MNA2 N A2 VSS VSS ", "MNA2 X A2 N VSS ", 1)])


# EVERY FINGER OF NOR4'S EIGHT PMOS CHAINS AT FINGER UM
def nor4_pmos(text, finger):
    return edited(text, "bc_nor4_fcepd", [(r"^(MP\w* \S+ [A-D] \S+ VDD sg13_hv_pmos m=1) w=1\.5u ",
                                           rf"\g<1> w={finger:g}u ", 32)])


# NOR4'S NMOS AT WIDTH UM IN ONE FINGER EACH
def nor4_nmos(text, width):
    return edited(text, "bc_nor4_fcepd", [(r"^(MN\w* X [A-D] VSS VSS sg13_hv_nmos m=1) w=3u (l=\S+) ng=2$",
                                           rf"\g<1> w={width:g}u \g<2> ng=1", 4)])


# LOGIC UNITS: LABEL, GATE, EDIT OF ITS FLAT SCHEMATIC
UNITS = [
    ("NAND3, as drawn", "bc_nand3_fcepd", None),
    ("AOI21, as drawn", "bc_aoi21_fcepd", None),
    ("AOI21, B's pMOS at the VDD end (not drawn)", "bc_aoi21_fcepd", b_at_supply),
    ("OAI21, as drawn", "bc_oai21_fcepd", None),
    ("OAI21, B's nMOS at the VSS end (not drawn)", "bc_oai21_fcepd", b_at_ground),
    ("NOR4, as drawn", "bc_nor4_fcepd", None),
    ("NOR4, 6 um of pMOS per input (not drawn)", "bc_nor4_fcepd", partial(nor4_pmos, finger=0.75)),
    ("NOR4, 24 um of pMOS per input (not drawn)", "bc_nor4_fcepd", partial(nor4_pmos, finger=3.0)),
    ("NOR4, 1 um of nMOS per input (not drawn)", "bc_nor4_fcepd", partial(nor4_nmos, width=1.0)),
]


def netlist(cell, edit, folder):
    """The gate's schematic with the driver flattened in, as ngspice runs it."""
    text = spice.flatten(ROOT / "cells" / cell / "schematic.cdl", ROOT / "parts")
    flat = folder / f"{cell}.cdl"
    flat.write_text(edit(text) if edit else text)
    return spice.sized_schematic(flat, {}, None, folder / f"{cell}.spice")


def deck(cell, path, pins=None):
    """Each input of PINS (default: all) rises, then falls, under each side state that lets it move Y; X and Y
    are timed at 50%, and the input's charge is taken over its rising edge's window."""
    model = cellmodel.read_cell(cell, ROOT)
    corner = locked.corners(ROOT)["typ"]
    ramp = decks.ramp_ns(grid.TYPICAL_SLEW)
    t1, t2 = 1.0, 1.0 + ramp + WINDOW_NS
    stop = t2 + ramp + WINDOW_NS
    nodes = " ".join(p.lower() for p, _ in model.ports)
    lines = [f"* logic units: {cell} at typ, {VDD:g} V, {LOAD_PF:g} pF", decks.header(corner).rstrip("\n"),
             f".include {path}", f".param vdd={VDD:g} ramp={ramp:.6g}n",
             " ".join([".param"] + [f"{p.lower()}0=0 {p.lower()}1=0" for p in model.inputs]),
             f"xdut {nodes} {cell}", "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cl y 0 {LOAD_PF:g}p"]
    for pin in model.inputs:
        low, high = f"{{{pin.lower()}0}}", f"{{{pin.lower()}1}}"
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {low} {t1:g}n {low} {{{t1:g}n+ramp}} {high} {t2:g}n "
                     f"{high} {{{t2:g}n+ramp}} {low})")
    lines += [".option method=gear reltol=1e-4", ".control", "set noaskquit", "save v(y) v(xdut.x) " +
              " ".join(f"v({p.lower()}) i(v{p.lower()})" for p in model.inputs)]
    points = [(pin, side) for pin in pins or model.inputs for side, _ in model.sides(pin)]
    for index, (pin, side) in enumerate(points):
        name = pin.lower()
        lines += [f"alterparam {name}0=0", f"alterparam {name}1={VDD:g}"]
        lines += [f"alterparam {other.lower()}{edge}={level * VDD:g}" for other, level in side.items() for edge in "01"]
        lines += ["reset", f"tran 1p {stop:g}n 0 0.02n"]
        for label, node, edge, trig, start in (("xf", "xdut.x", "fall", "rise", t1), ("xr", "xdut.x", "rise", "fall", t2),
                                               ("yf", "y", "fall", "rise", t1), ("yr", "y", "rise", "fall", t2)):
            lines.append(f"meas tran {label} trig v({name}) val={VDD / 2:g} td={start:g}n {trig}=1 "
                         f"targ v({node}) val={VDD / 2:g} td={start:g}n {edge}=1")
        lines.append(f"meas tran q integ i(v{name}) from={t1:g}n to={t2:g}n")
        lines += [f'echo "nabix point {index} xf=$&xf xr=$&xr yf=$&yf yr=$&yr q=$&q"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", model, points


def measure(unit):
    label, cell, edit = unit
    folder = RUNS / re.sub(r"\W+", "_", label).strip("_").lower()
    folder.mkdir(parents=True, exist_ok=True)
    return run(label, cell, netlist(cell, edit, folder), folder)


def run(label, cell, path, folder, pins=None):
    """The rows of one logic unit: CELL from the netlist PATH, run in FOLDER."""
    text, model, points = deck(cell, path, pins)
    values = ngspice.read_points(ngspice.run_deck(text, folder, "units"), len(points), folder / "units.sp")
    return [{"unit": label, "pin": pin, "side": " ".join(f"{k}={v}" for k, v in side.items()),
             "x_fall_ps": got["xf"] * 1e12, "x_rise_ps": got["xr"] * 1e12, "y_fall_ps": got["yf"] * 1e12,
             "y_rise_ps": got["yr"] * 1e12, "input_ff": -got["q"] / VDD * 1e15}
            for (pin, side), got in zip(points, values)]


def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT,
                           capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def read_rows(path):
    """The committed run: its source line and its rows, each figure a number above zero; anything else fails."""
    if not path.is_file():
        raise SystemExit(f"{path}: not found; benches/logic_units.py writes it")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by benches/logic_units.py: "):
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
        if min(rows[-1][k] for k in COLUMNS[3:]) <= 0:
            raise SystemExit(f"{path}:{number}: a figure is not above zero")
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return lines[0].removeprefix("# generated by benches/logic_units.py: "), rows


def worst(rows, unit, figure, pin=None):
    """The largest FIGURE of UNIT's rows (of PIN alone if given), with the row it comes from."""
    found = [r for r in rows if r["unit"] == unit and pin in (None, r["pin"])]
    if not found:
        raise SystemExit(f"no rows of {unit}" + (f", pin {pin}" if pin else ""))
    return max(found, key=lambda r: r[figure])


def table(rows, source):
    units = list(dict.fromkeys(r["unit"] for r in rows))
    head = ["logic unit", "worst X fall (ps)", "worst X rise (ps)", "worst Y fall (ps)", "worst Y rise (ps)",
            "largest input capacitance (fF)"]
    body = []
    for unit in units:
        cells = [unit]
        for figure, digits in (("x_fall_ps", 0), ("x_rise_ps", 0), ("y_fall_ps", 0), ("y_rise_ps", 0), ("input_ff", 1)):
            row = worst(rows, unit, figure)
            cells.append(f"{row[figure]:.{digits}f} ({row['pin']}; {row['side']})")
        body.append(cells)
    ramp = decks.ramp_ns(grid.TYPICAL_SLEW)
    lines = [f".. Generated by benches/logic_units.py from {source}; run it again rather than edit this file.", "",
             f".. list-table:: Logic units: worst edges of X and Y and largest input capacitance, schematic, typ, "
             f"{VDD:g} V, {LOAD_PF:g} pF on Y", "   :header-rows: 1", ""]
    for row in [head] + body:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    lines += ["", "Each figure is the largest over every input and every state of the other inputs that lets it move "
              f"Y (in parentheses). Edges are timed from the input's 50% crossing to the node's. Inputs ramp in "
              f"{ramp * 1e3:.0f} ps. The input capacitance is the charge drawn from the switching input's source "
              f"from the start of its rise to the start of its fall ({ramp + WINDOW_NS:.3g} ns), divided by "
              f"{VDD:g} V, so it includes the Miller charge of X's fall. Every row runs the shared driver, so X "
              "carries the same load in all of them.", ""]
    return "\n".join(lines)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--table":
        source, rows = read_rows(CSV)
        TABLE.write_text(table(rows, source))
        return
    if len(sys.argv) > 1:
        sys.exit("usage: logic_units.py [--table]")
    run_on = commit()
    with ThreadPoolExecutor(min(JOBS, len(UNITS))) as pool:
        rows = [row for found in pool.map(measure, UNITS) for row in found]
    source = f"the run on commit {run_on}, {len(rows)} transient runs"
    with open(CSV, "w", newline="") as handle:
        handle.write(f"# generated by benches/logic_units.py: {source}\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})
    TABLE.write_text(table(read_rows(CSV)[1], source))
    print(TABLE.read_text())


if __name__ == "__main__":
    main()
