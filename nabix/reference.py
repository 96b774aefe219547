import dataclasses
import re
from pathlib import Path

import numpy
from liberty.parser import LibertyParserError, parse_liberty

from . import NabixError, UsageError, sweep, text_of
from .cellmodel import Cell, read_cell
from .locked import Corner
from .decks import HELD_SUPPLY, HOLD_AVERAGE_NS, HOLD_STEP_NS, HOLD_US, POWER_UP_NS, header
from .expression import Parser, evaluate
from .ngspice import read_results, run_deck
from .sweep import LEAD_NS, MAX_STEP_NS, RAMP_NS, WINDOW_NS, WINDOW_NS_PER_PF, Dut
from .techfile import pdk_root

BUILD = Path("build")


# THE KIT'S OWN CELL OF EACH FAMILY, AT ITS TYPICAL LIBERTY CONDITIONS
@dataclasses.dataclass(frozen=True)
class KitCell:
    name: str
    ports: tuple                # as the kit's subcircuit lists them
    inputs: tuple
    function: str               # Y in the Verilog syntax of Parser
    names: dict                 # our input: the kit's input


KIT_CELLS = {
    "nand3": KitCell("sg13g2_nand3_1", ("Y", "A", "B", "C", "VDD", "VSS"), ("A", "B", "C"), "!(A & B & C)",
                     {"A": "A", "B": "B", "C": "C"}),
    "aoi21": KitCell("sg13g2_a21oi_1", ("Y", "A1", "A2", "B1", "VDD", "VSS"), ("A1", "A2", "B1"), "!((A1 & A2) | B1)",
                     {"A1": "A1", "A2": "A2", "B": "B1"}),
    "oai21": KitCell("sg13g2_o21ai_1", ("Y", "A1", "A2", "B1", "VDD", "VSS"), ("A1", "A2", "B1"), "!((A1 | A2) & B1)",
                     {"A1": "A1", "A2": "A2", "B": "B1"}),
    "nor4": KitCell("sg13g2_nor4_1", ("Y", "A", "B", "C", "D", "VDD", "VSS"), ("A", "B", "C", "D"), "!(A | B | C | D)",
                    {"A": "A", "B": "B", "C": "C", "D": "D"}),
}
KIT_VDD = 1.2
KIT_LOAD_PF = 0.2
KIT_PROCESS = "tt"
KIT_TEMP = 25.0
STDCELL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
KIT_NETLIST = STDCELL / "spice" / "sg13g2_stdcell.spice"
KIT_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
RAIL_BAND = 0.1                 # the kit cell's Y must end each window within 10% of VDD of its rail

# OUR CELLS
RECEIVER = "hv_inv_x1"
SETTLED_LOAD_PF = 0.2
LATCH = "its Y and F form a latch whose balance point a DC solve can land on"
LATCHED = {"bc_nand3_fcepd": LATCH, "bc_aoi21_fcepd": LATCH, "bc_oai21_fcepd": LATCH, "bc_nor4_fcepd": LATCH}


def kit_cell(family):
    """The kit's cell that stands beside FAMILY."""
    if family not in KIT_CELLS:
        raise UsageError(f"{family}: no kit cell stands beside this family (known: {', '.join(KIT_CELLS)})")
    return KIT_CELLS[family]


def kit_model(kit):
    """The kit cell's logic as a cell model, from its function in KIT_CELLS."""
    return Cell(kit.name, [(p, "input") for p in kit.inputs] + [("Y", "output")], "", list(kit.inputs), "Y",
                    expression=Parser(kit.function).parse())


def _kit_dut(kit, ports, netlist=None):
    """The kit cell as the sweep's bench takes it, with the sides of its function."""
    model = kit_model(kit)
    return Dut(kit.name, ports, list(kit.inputs), "Y", netlist, sides={pin: model.sides(pin) for pin in kit.inputs},
               model=f"{kit.name} ({kit.function})")


def kit_sides(kit):
    """Every pin of the kit cell with each assignment of the other inputs under which it alone moves Y; the
    sweep's reader refuses a non-inverting arc, whose edges the bench would swap."""
    dut = _kit_dut(kit, list(kit.ports))
    return {pin: sweep.sides(dut, pin) for pin in kit.inputs}


def same_function(kit, cell):
    """True when the kit cell and our CELL (a Cell) give the same Y in every state, by the names of KIT."""
    if sorted(kit.names) != sorted(cell.inputs) or sorted(kit.names.values()) != sorted(kit.inputs):
        return False
    model = kit_model(kit)
    return all(model.value({kit.names[pin]: bit for pin, bit in state.items()}) == cell.value(state)
               for state in cell.states())


# KIT FILES
def _kit_file(part):
    path = pdk_root() / part
    if not path.is_file():
        raise UsageError(f"{path}: not found; PDK_ROOT must hold the IHP SG13G2 standard cells")
    return path


def kit_files():
    """The kit's SPICE netlist and typical Liberty, where they lie under PDK_ROOT."""
    return _kit_file(KIT_NETLIST), _kit_file(KIT_LIBERTY)


def _kit_subcircuit(netlist, folder, kit):
    """Writes the one subcircuit of the kit cell into FOLDER, returns its path and ports."""
    found = re.search(rf"^\.subckt\s+{kit.name}\b.*?^\.ends\b[^\n]*", text_of(netlist), re.I | re.M | re.S)
    if not found:
        raise NabixError(f"{netlist}: no subcircuit {kit.name}")
    block = found.group(0)
    ports = re.sub(r"\n\+", " ", block).split("\n", 1)[0].split()[2:]
    if [p.upper() for p in ports] != list(kit.ports):
        raise NabixError(f"{netlist}: ports of {kit.name} are {' '.join(ports)}, not {' '.join(kit.ports)}")
    path = folder / f"{kit.name}.spice"
    path.write_text(f"* {kit.name}, from {netlist}\n{block}\n")
    return path, [p.upper() for p in ports]


# REFERENCE DELAYS
def _reference_deck(dut, corner, points):
    """One transient per input and side in POINTS, as the sweep's delay point: the pin falls, rises and falls
    again, and the rise (Y falling) and the second fall (Y rising) are measured."""
    vdd = corner.vdd
    window = max(WINDOW_NS, WINDOW_NS_PER_PF * KIT_LOAD_PF)
    t1 = LEAD_NS
    t2 = t1 + RAMP_NS + window
    t3 = t2 + RAMP_NS + window
    stop = t3 + RAMP_NS + window
    nodes = " ".join(p.lower() for p in dut.ports)
    lines = [f"* nabix reference: {dut.cell} at {corner.name}, {vdd:g} V", header(corner).rstrip("\n"),
             f".include {dut.netlist}", f".param cl={KIT_LOAD_PF:g}p ramp={RAMP_NS:g}n", f"xdut {nodes} {dut.cell}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", "cl y 0 {cl}", *sweep.delay_sources(dut),
             ".control", "set noaskquit", "save " + " ".join(f"v({p.lower()})" for p in dut.inputs + ["Y"])]
    for index, (pin, side) in enumerate(points):
        name = pin.lower()
        times = sweep.moving(dut, pin, {"t1": t1, "t2": t2, "t3": t3}, side)
        lines += [f"alterparam {key}={value}" for key, value in times.items()]
        lines += ["reset", f"tran 1p {stop:.6g}n 0 {MAX_STEP_NS:g}n",
                  f"meas tran hl trig v({name}) val={vdd / 2:g} td={t2:.6g}n rise=1 "
                  f"targ v(y) val={vdd / 2:g} td={t2:.6g}n fall=1",
                  f"meas tran lh trig v({name}) val={vdd / 2:g} td={t3:.6g}n fall=1 "
                  f"targ v(y) val={vdd / 2:g} td={t3:.6g}n rise=1",
                  f"meas tran low find v(y) at={t3:.6g}n", f"meas tran high find v(y) at={stop - 0.001:.6g}n",
                  f'echo "nabix point {index} hl=$&hl lh=$&lh low=$&low high=$&high"', "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def slowest_point(points):
    """The point of the largest mean delay; the first of equals."""
    return max(points, key=lambda point: point["tpd_ps"])


def kit_dut(kit, folder):
    netlist = _kit_file(KIT_NETLIST)
    subcircuit, ports = _kit_subcircuit(netlist, folder, kit)
    return _kit_dut(kit, ports, subcircuit.absolute())


def reference_deck(family, folder):
    """The kit cell's deck and the input and side of each of its runs."""
    kit = kit_cell(family)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dut = kit_dut(kit, folder)
    points = [(pin, side) for pin, sides in kit_sides(kit).items() for side in sides]
    corner = Corner("typ", KIT_PROCESS, KIT_VDD, KIT_TEMP)
    return dut, points, _reference_deck(dut, corner, points)


def reference_delays(folder, family="nand3", log=print):
    """The kit's cell of FAMILY on the sweep's delay bench at its typical Liberty conditions, from the kit
    netlist; every input at each side that lets it move Y, and the slowest side is the input's figure."""
    folder = Path(folder)
    dut, points, deck = reference_deck(family, folder)
    path = folder / "reference.sp"
    values = read_results(run_deck(deck, folder, "reference"), "point", len(points), path)

    found = []
    for (pin, side), got in zip(points, values):
        text = sweep.side_text(dut, side)
        if got["low"] > RAIL_BAND * KIT_VDD or got["high"] < (1 - RAIL_BAND) * KIT_VDD:
            raise NabixError(f"{path}: Y of {dut.cell} ends its windows at {got['low']:.3g} and {got['high']:.3g} V "
                             f"(pin {pin}, {text}), not at the rails")
        tplh, tphl = got["lh"] * 1e12, got["hl"] * 1e12
        found.append({"pin": pin, "side": side, "side_text": text, "tplh_ps": tplh, "tphl_ps": tphl,
                      "tpd_ps": (tplh + tphl) / 2})
        log(f"{dut.cell} typ: delay {pin} ({text}) {KIT_VDD:g} V {KIT_LOAD_PF:g} pF: {tplh:.0f}/{tphl:.0f} ps")
    pins = {pin: slowest_point([point for point in found if point["pin"] == pin]) for pin in dut.inputs}
    worst = slowest_point(list(pins.values()))
    return {"cell": dut.cell, "vdd": KIT_VDD, "load_pf": KIT_LOAD_PF, "ramp_ns": RAMP_NS, "corner": "typ",
            "points": found, "pins": pins, "slowest": worst["pin"], "side": worst["side"],
            "side_text": worst["side_text"], **{key: worst[key] for key in ("tplh_ps", "tphl_ps", "tpd_ps")},
            "runs": len(points)}


# KIT LIBERTY
def _plain(value):
    return getattr(value, "value", value)


def _cell_text(text, path, name):
    """The library's head and the kit cell's group alone, closed as a library. The whole kit file takes
    liberty-parser about 4 s, so only what is read is parsed."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    own = re.search(rf'^\s*cell\s*\(\s*"?{name}"?\s*\)\s*{{', text, re.M)
    if not first or not own:
        raise NabixError(f"{path}: no cell {name}")
    depth = 0
    for token in re.finditer(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', text[own.end() - 1:], re.S):
        depth += {"{": 1, "}": -1}.get(token.group(0), 0)
        if depth == 0:
            return text[:first.start()] + text[own.start():own.end() - 1 + token.end()] + "\n}\n"
    raise NabixError(f"{path}: the group of cell {name} is not closed")


def _single(group, kind, name, path):
    found = [g for g in group.get_groups(kind) if g.args and str(_plain(g.args[0])) == name]
    if len(found) != 1:
        raise NabixError(f"{path}: {len(found)} {kind} groups {name} where one is needed")
    return found[0]


def _input_transition(library, path):
    """The table transition of our straight input ramp, by the kit's slew thresholds."""
    shares = []
    for edge in ("rise", "fall"):
        lower, upper = (library[f"slew_{end}_threshold_pct_{edge}"] for end in ("lower", "upper"))
        if lower is None or upper is None:
            raise NabixError(f"{path}: slew thresholds of the {edge} are missing")
        shares.append((float(upper) - float(lower)) / 100)
    if shares[0] != shares[1]:
        raise NabixError(f"{path}: the slew thresholds of rise and fall differ")
    derate = float(_plain(library["slew_derate_from_library"]) or 1.0)
    # The kit measures transitions from 20% to 80% with a derate of 1, so our 100 ps from 10% to 90%
    # (125 ps rail to rail) is the table's 0.075 ns, not 0.1 ns.
    return RAMP_NS * shares[0] / derate


def _bilinear(library, table, transition, load, where):
    """TABLE at TRANSITION and LOAD, bilinear between its grid points; outside the grid is an error."""
    name = str(_plain(table.args[0])) if table.args else ""
    templates = [g for g in library.get_groups("lu_table_template") if g.args and str(_plain(g.args[0])) == name]
    if len(templates) != 1:
        raise NabixError(f"{where}: no table template {name or 'named'}")
    axes = [str(_plain(templates[0][f"variable_{k}"])) for k in (1, 2)]
    if axes != ["input_net_transition", "total_output_net_capacitance"]:
        raise NabixError(f"{where}: table axes are {' and '.join(axes)}, not transition and load")
    try:
        rows, columns = (numpy.asarray(table.get_array(f"index_{k}")[0], dtype=float) for k in (1, 2))
        values = numpy.asarray(table.get_array("values"), dtype=float)
    except (TypeError, ValueError, IndexError, AttributeError) as err:
        raise NabixError(f"{where}: unreadable table ({err})") from None
    if values.shape != (len(rows), len(columns)) or min(values.shape) < 2:
        raise NabixError(f"{where}: the values are {values.shape}, not {len(rows)} x {len(columns)}")
    if not (rows[0] <= transition <= rows[-1] and columns[0] <= load <= columns[-1]):
        raise NabixError(f"{where}: {transition:g} ns and {load:g} pF lie outside the table")
    i = min(numpy.searchsorted(rows, transition, side="right") - 1, len(rows) - 2)
    j = min(numpy.searchsorted(columns, load, side="right") - 1, len(columns) - 2)
    u = (transition - rows[i]) / (rows[i + 1] - rows[i])
    v = (load - columns[j]) / (columns[j + 1] - columns[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def _liberty_logic(text, where):
    """A Liberty function or when condition as an expression tree; * and + are Liberty's and and or."""
    try:
        return Parser(str(text).replace("*", "&").replace("+", "|")).parse()
    except ValueError as err:
        raise NabixError(f"{where}: cannot read {text!r} ({err})") from None


def kit_liberty(path=None, family="nand3"):
    """Area, pin capacitance and the delay of each arc to Y at our ramp and 0.2 pF, from the kit's Liberty. An arc
    with a when condition is kept for every side of its pin where the condition holds."""
    kit = kit_cell(family)
    path = Path(path) if path else _kit_file(KIT_LIBERTY)
    try:
        library = parse_liberty(_cell_text(text_of(path), path, kit.name))
    except LibertyParserError as err:
        raise NabixError(f"{path}: {err}") from None
    time_unit = str(_plain(library["time_unit"]))
    load_unit = [str(part).lower() for part in library["capacitive_load_unit"] or []]
    if time_unit != "1ns" or load_unit != ["1", "pf"]:
        raise NabixError(f"{path}: units are {time_unit} and {' '.join(load_unit) or 'none'}, not 1ns and 1 pf")
    transition = _input_transition(library, path)

    cell = _single(library, "cell", kit.name, path)
    output = _single(cell, "pin", "Y", path)
    model = kit_model(kit)
    function = _liberty_logic(_plain(output["function"]) or "", f"{path}: function of {kit.name} Y")
    if any(evaluate(function, state) != model.value(state) for state in model.states()):
        raise NabixError(f"{path}: {kit.name} Y is {_plain(output['function'])}, not {kit.function}")
    sides = kit_sides(kit)

    # ARCS: ONE WITHOUT A CONDITION PER PIN, AND ANY CONDITIONAL ONES
    arcs = {}
    for timing in output.get_groups("timing"):
        related = str(_plain(timing["related_pin"]))
        when = _plain(timing["when"])
        key = (related, str(when) if when is not None else None)
        if key in arcs:
            raise NabixError(f"{path}: {kit.name} has two timing groups from {related} to Y"
                             + (f" when {when}" if when is not None else ""))
        arcs[key] = timing
    pins = {}
    for group in cell.get_groups("pin"):
        pin = str(_plain(group.args[0]))
        if str(_plain(group["direction"])) != "input":
            continue
        if (pin, None) not in arcs or group["capacitance"] is None:
            raise NabixError(f"{path}: {kit.name} pin {pin} lacks its capacitance or its arc to Y")
        pins[pin] = {"capacitance_pf": float(group["capacitance"]), "when": []}
        for (related, when), timing in arcs.items():
            if related != pin:
                continue
            delays = {}
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(kind)
                if len(tables) != 1:
                    raise NabixError(f"{path}: {kit.name} has {len(tables)} {kind} tables from {pin} to Y")
                delays[f"{kind}_ps"] = _bilinear(library, tables[0], transition, KIT_LOAD_PF,
                                                 f"{path}: {kit.name} {kind} from {pin}") * 1e3
            if when is None:
                pins[pin].update(delays)
                continue
            condition = _liberty_logic(when, f"{path}: when of {kit.name} from {pin}")
            try:
                held = [side for side in sides.get(pin, []) if evaluate(condition, side)]
            except KeyError as err:
                raise NabixError(f"{path}: when {when} of {kit.name} from {pin} reads {err.args[0]}, "
                                 "not another input") from None
            if not held:
                raise NabixError(f"{path}: when {when} of {kit.name} from {pin} holds at no side that moves Y")
            pins[pin]["when"].append({"condition": when, "sides": held, **delays})
    if sorted(pins) != sorted(kit.inputs):
        raise NabixError(f"{path}: inputs of {kit.name} are {' '.join(sorted(pins)) or 'none'}, "
                         f"not {' '.join(kit.inputs)}")
    for (related, _), _ in arcs.items():
        if related not in pins:
            raise NabixError(f"{path}: {kit.name} has an arc from {related}, which is not an input")
    return {"cell": kit.name, "area_um2": float(cell["area"]), "pins": pins}


def liberty_arc(found, pin, side):
    """The Liberty delays of PIN at SIDE: the conditional arc that holds there, or else the arc without one."""
    held = [arc for arc in found["pins"][pin]["when"] if side in arc["sides"]]
    if len(held) > 1:
        raise NabixError(f"{found['cell']}: {len(held)} when conditions of {pin} hold at {side}")
    arc = held[0] if held else found["pins"][pin]
    return {"cell_rise_ps": arc["cell_rise_ps"], "cell_fall_ps": arc["cell_fall_ps"],
            "condition": arc.get("condition")}


# OUR CELLS AT AN OPERATING POINT
def _extracted(cell, root):
    path = (Path(root) / BUILD / "extracted" / f"{cell}.spice").absolute()
    if not path.is_file():
        raise UsageError(f"{path}: extracted netlist not found; make extract writes it")
    return path


def _op_deck(cell, corner, netlist, title, states, extra=()):
    """CELL between ideal supplies, an operating point for each of STATES (input: volts), with the VDD current
    and the output of each echoed."""
    nodes = " ".join(p.lower() for p, _ in cell.ports)
    out = cell.output.lower()
    lines = [f"* nabix reference: {title}", header(corner).rstrip("\n"), f".include {netlist}",
             f"xdut {nodes} {cell.name}", "vvdd vdd 0 {vdd}", "vvss vss 0 0", *extra]
    lines += [f"v{pin.lower()} {pin.lower()} 0 dc 0" for pin in cell.inputs]
    lines += [".control", "set noaskquit"]
    # the sources are altered in place, because a reset before each solve took a third of the deck's time
    for index, state in enumerate(states):
        lines += [f"alter v{pin.lower()} dc={volts:.6g}" for pin, volts in state.items()]
        lines += ["op", f'echo "nabix state {index} i=$&i(vvdd) y=$&v({out})"', "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def receiver(corner, vdd, levels, folder, root=".", log=print):
    """The receiving inverter's static VDD current and output with its input held at each of LEVELS, at the
    models and temperature of CORNER and a supply of VDD."""
    netlist = _extracted(RECEIVER, root)
    if not levels:
        raise UsageError("no input level given for the receiver")
    cell = read_cell(RECEIVER, root)
    supplied = dataclasses.replace(corner, vdd=vdd)
    folder = Path(folder)
    deck = _op_deck(cell, supplied, netlist, f"{RECEIVER} at {corner.name}, {vdd:g} V",
                    [{cell.inputs[0]: level} for level in levels])
    values = read_results(run_deck(deck, folder, "receiver"), "state", len(levels), folder / "receiver.sp")
    found = []
    for level, got in zip(levels, values):
        found.append({"input_v": level, "current_ua": -got["i"] * 1e6, "y_v": got["y"]})
        log(f"{RECEIVER} {corner.name} {vdd:g} V: input at {level:.3g} V draws {found[-1]['current_ua']:.3g} uA, "
            f"Y at {got['y']:.3g} V")
    return found


def receiver_hold(corner, vdd, level, folder, root="."):
    """The receiver's current and output at LEVEL from a transient: a power-up with the input, then a hold."""
    netlist = _extracted(RECEIVER, root)
    cell = read_cell(RECEIVER, root)
    supplied = dataclasses.replace(corner, vdd=vdd)
    folder = Path(folder)
    nodes = " ".join(p.lower() for p, _ in cell.ports)
    pin, out = cell.inputs[0].lower(), cell.output.lower()
    stop = POWER_UP_NS + HOLD_US * 1e3
    lines = [f"* nabix reference: {RECEIVER} held at {level:g} V, {corner.name}, {vdd:g} V",
             header(supplied).rstrip("\n"), f".include {netlist}", f"xdut {nodes} {cell.name}",
             f"vvdd vdd 0 {HELD_SUPPLY}", "vvss vss 0 0", f"v{pin} {pin} 0 pwl(0 0 {POWER_UP_NS:g}n {level:.6g})",
             ".control", "set noaskquit", f"save i(vvdd) v({out})", f"tran 1n {stop:g}n 0 {HOLD_STEP_NS:g}n uic",
             f"meas tran held avg i(vvdd) from={stop - HOLD_AVERAGE_NS:g}n to={stop:g}n",
             f"meas tran last find v({out}) at={stop - 0.001:g}n", 'echo "nabix state 0 i=$&held y=$&last"',
             ".endc", ".end"]
    got = read_results(run_deck("\n".join(lines) + "\n", folder, "hold"), "state", 1, folder / "hold.sp")[0]
    return {"input_v": level, "current_ua": -got["i"] * 1e6, "y_v": got["y"]}


def settled_current(cell, corner, vdd, folder, root=".", log=print):
    """The VDD current of a NAND3 rival without a latch at an operating point in each input state."""
    if cell in LATCHED:
        raise UsageError(f"{cell}: no operating point for its static current, because {LATCHED[cell]}; "
                         "the sweep's static bench holds each state instead")
    found = read_cell(cell, root)
    if len(found.inputs) != 3 or not found.output:
        raise UsageError(f"{cell} has {len(found.inputs)} inputs; the settled current is read for NAND3 rivals, "
                         "with exactly three")
    netlist = _extracted(cell, root)
    supplied = dataclasses.replace(corner, vdd=vdd)
    folder = Path(folder)
    states = found.states()
    deck = _op_deck(found, supplied, netlist, f"{cell} settled at {corner.name}, {vdd:g} V",
                    [{pin: bit * vdd for pin, bit in state.items()} for state in states],
                    [f"cl {found.output.lower()} 0 {SETTLED_LOAD_PF:g}p"])
    path = folder / "settled.sp"
    values = read_results(run_deck(deck, folder, "settled"), "state", len(states), path)

    currents = {}
    for state, got in zip(states, values):
        name = "".join(str(state[pin]) for pin in found.inputs)
        high = found.value(state)
        if (got["y"] > vdd / 2) != bool(high):
            raise NabixError(f"{path}: in state {name} {found.output} settles at {got['y']:.3g} V, on the wrong side "
                             f"of {vdd / 2:g} V")
        currents[name] = -got["i"] * 1e9
    worst = max(currents, key=currents.get)
    log(f"{cell} {corner.name} {vdd:g} V: settled current at worst {currents[worst]:.3g} nA in state {worst}")
    return {"states": currents, "worst_na": currents[worst], "worst_state": worst}
