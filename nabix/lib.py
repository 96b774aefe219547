import itertools
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import NabixError, UsageError, library, text_of, verilog
from .techfile import pdk_root

BUILD = Path("build")
LIMITS = Path("signoff") / "hvlib.limits.toml"
CONFIG = Path("signoff") / "hvlib.toml"

# GRID: INPUT SLEW (10-90%, ns) AND LOAD (pF), LOADS SCALED TO THE DRIVE
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.5]
LOADS = {"x1": [0.005, 0.01, 0.02, 0.05, 0.1], "x2": [0.01, 0.02, 0.04, 0.1, 0.2], "x4": [0.01, 0.05, 0.2, 0.5, 1.0]}
TYPICAL_SLEW = 0.1
TYPICAL_LOAD = {"x1": 0.02, "x2": 0.04, "x4": 0.2}

# THRESHOLDS OF THE LIBRARY, SHARE OF VDD
DELAY_AT = 0.5
SLEW_LOW, SLEW_HIGH = 0.1, 0.9

# TRANSIENT SETTINGS
LEAD_NS = 2.0                  # inputs hold still before the first edge
ESTIMATE_NS = 400.0            # window of each edge in the first estimate
SETTLED = 0.01                 # an edge has settled within 1% of VDD of its rail
MAX_STEP_NS = 0.2
OPTIONS = "method=gear reltol=1e-4 trtol=1"

# CELLS WITH A STATED SWING: ONE POINT PER ARC, FOR PIN CAPACITANCE ONLY
SWING_LOAD = 0.2               # pF
SWING_WINDOW_NS = 20.0         # each edge, far longer than Y needs to pass its levels

# HELD STATES (THE SWEEP'S STATIC CURRENT, A LEAKAGE STATE THAT A SOLVE MISSES): POWER-UP, A LEAD, 2 US EACH
POWER_UP_NS = 100.0
HOLD_LEAD_US = 1.0
HOLD_US = 2.0
HOLD_AVERAGE_NS = 100.0
HOLD_STEP_NS = 10.0

# A TIE HAS NO CHANNEL WITH A VOLTAGE ACROSS IT: ITS OPERATING POINT DRAWS ONLY THE SOLVER'S RESIDUE
TIE_FLOOR_A = 1e-15

MODELS = [("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"), ("cornerRES.lib", "res_{res}"),
          ("cornerCAP.lib", "cap_{cap}"), ("cornerHBT.lib", "hbt_{hbt}"), ("cornerDIO.lib", "dio_{process}")]
ERROR = re.compile(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such (command|variable)|unable to (open|find)", re.I | re.M)
UNSOLVED = re.compile(r"Transient op failed|operating point could not be simulated")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(root="."):
    """The locked corners of the specification, by name."""
    path = Path(root) / LIMITS
    try:
        data = tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as err:
        raise NabixError(f"{path}: {err}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as err:
            raise NabixError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {err}") from None
    if not found:
        raise NabixError(f"{path}: no corner")
    return found


def chosen_corners(names, root="."):
    """The locked corners NAMES, in order, or a usage error for none or an unknown one."""
    known = corners(root)
    if not names:
        raise UsageError("no corner given")
    unknown = [c for c in names if c not in known]
    if unknown:
        raise UsageError(f"unknown corner {unknown[0]} (known: {', '.join(known)})")
    return [known[c] for c in names]


def header(corner):
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / name} {section.format(**vars(corner))}" for name, section in MODELS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f".option {OPTIONS}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    """Start-up lines for ngspice: one thread, and the kit's compiled device models."""
    folder = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise NabixError(f"{folder}: no compiled device models (*.osdi)")
    return "\n".join(["set num_threads=1"] + [f"osdi {path}" for path in models]) + "\n"


# CELLS AND THEIR ARCS
@dataclass
class Cell:
    name: str
    ports: list                        # (name, direction) in port order
    gate: str = ""                     # Verilog primitive of the output, "" for none
    inputs: list = field(default_factory=list)
    output: str = ""
    drive: str = "x1"
    expression: tuple = None           # the output's function as a tree, from the primitive or an assign
    constants: dict = field(default_factory=dict)   # outputs of a tie cell and their values

    def __post_init__(self):
        if self.gate and self.expression is None:
            self.expression = primitive_tree(self.gate, self.inputs)

    @property
    def logic(self):
        """True for a cell with arcs: an output that follows its inputs."""
        return self.expression is not None

    def value(self, state):
        """The output for STATE, a dict of input values."""
        return int(evaluate(self.expression, state))

    def function(self, output=None):
        """Liberty function of OUTPUT (default: the one output)."""
        if output in self.constants:
            return str(self.constants[output])
        return written(self.expression, top=True)

    def sense(self, pin):
        """Liberty timing_sense of PIN: unate where every side state switches the output the same way."""
        senses = {sense for _, sense in self.sides(pin)}
        return senses.pop() if len(senses) == 1 else "non_unate"

    def sides(self, pin):
        """Side states under which PIN alone switches the output, and the sense of that arc."""
        others = [p for p in self.inputs if p != pin]
        found = []
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            low, high = self.value({**state, pin: 0}), self.value({**state, pin: 1})
            if low != high:
                found.append((state, "positive_unate" if high else "negative_unate"))
        return found

    def states(self):
        return [dict(zip(self.inputs, values)) for values in itertools.product((0, 1), repeat=len(self.inputs))]


# EXPRESSION TREES: ("pin", NAME), ("const", BIT), ("not", NODE), (OPERATOR, [NODE, ...]) for and, or, xor
OPERATORS = {"&": "and", "^": "xor", "|": "or"}
SYMBOLS = {name: symbol for symbol, name in OPERATORS.items()}
TOKEN = re.compile(r"\s*(?:(1'b[01])|([A-Za-z_]\w*)|([!~&|^()]))")


def primitive_tree(gate, inputs):
    pins = [("pin", pin) for pin in inputs]
    if gate in ("not", "buf"):
        return ("not", pins[0]) if gate == "not" else pins[0]
    body = (gate.removeprefix("n"), pins)
    return ("not", body) if gate in ("nand", "nor") else body


def evaluate(node, state):
    kind = node[0]
    if kind == "pin":
        return state[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], state)
    values = [evaluate(child, state) for child in node[1]]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2


def written(node, top=False):
    """Liberty text of NODE; every operator group is in parentheses, because Liberty ranks ^ above &."""
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return str(node[1])
    if kind == "not":
        return "!" + written(node[1])
    return "(" + SYMBOLS[kind].join(written(child) for child in node[1]) + ")"


def leaves(node):
    """The pins and constants of NODE, as nodes."""
    if node[0] in ("pin", "const"):
        return [node]
    children = [node[1]] if node[0] == "not" else node[1]
    return [leaf for child in children for leaf in leaves(child)]


class Parser:
    """A Verilog expression of one bit, with Verilog's order: ! and ~ first, then &, ^ and |."""

    def __init__(self, text):
        self.tokens = []
        position = 0
        while text[position:].strip():
            match = TOKEN.match(text, position)
            if not match:
                raise ValueError(f"cannot read {text[position:].strip()[:20]!r}")
            constant, name, symbol = match.groups()
            self.tokens.append(("const", int(constant[-1])) if constant else ("pin", name) if name else ("op", symbol))
            position = match.end()
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else ("end", "")

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ValueError("nothing on the right-hand side")
        node = self.binary("|")
        if self.peek()[0] != "end":
            raise ValueError(f"{self.peek()[1]!r} where the expression should end")
        return node

    def binary(self, symbol):
        lower = {"|": "^", "^": "&", "&": None}[symbol]
        operand = (lambda: self.binary(lower)) if lower else self.unary
        children = [operand()]
        while self.peek() == ("op", symbol):
            self.take()
            children.append(operand())
        return children[0] if len(children) == 1 else (OPERATORS[symbol], children)

    def unary(self):
        kind, value = self.take()
        if (kind, value) in (("op", "!"), ("op", "~")):
            return ("not", self.unary())
        if (kind, value) == ("op", "("):
            node = self.binary("|")
            if self.take() != ("op", ")"):
                raise ValueError("a '(' is not closed")
            return node
        if kind in ("pin", "const"):
            return (kind, value)
        raise ValueError(f"an operand is missing before {value!r}" if kind == "op" else "an operand is missing at the end")


PRIMITIVE = re.compile(r"^\s*(not|buf|and|nand|or|nor)\s*\(([^)]*)\)\s*;", re.M)
ASSIGN = re.compile(r"\bassign\b([^;]*);")
DRIVE = re.compile(r"_(x\d+)$")


def drive_of(name, path):
    """The drive from the name's suffix (_x1, _x2, _x4); a cell without one is an HBT block, loaded as x4."""
    match = DRIVE.search(name)
    drive = match.group(1) if match else "x4"
    if drive not in LOADS:
        raise NabixError(f"{path}: no load grid for drive {drive} (known: {', '.join(LOADS)})")
    return drive


def read_cell(name, root="."):
    """The cell's logic from its Verilog model: one gate primitive, an assign of an expression to the one
    output, or constants on every output of a cell without inputs (a tie)."""
    path = Path(root) / "cells" / name / f"{name}.v"
    ports = verilog.ports(path, name)
    text = re.sub(r"//[^\n]*", "", text_of(path))
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    gates = PRIMITIVE.findall(text)
    assigns = ASSIGN.findall(text)
    outputs = [p for p, d in ports if d == "output"]
    inputs = [p for p, d in ports if d == "input"]
    if not outputs and not gates and not assigns:
        return Cell(name, ports)

    # DRIVERS: EACH OUTPUT EXACTLY ONCE
    driven = [t.split(",")[0].strip() for _, t in gates]
    trees = {}
    for body in assigns:
        target, equals, source = body.partition("=")
        target = target.strip()
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", target):
            raise NabixError(f"{path}: cannot read 'assign{body};'")
        try:
            trees[target] = Parser(source).parse()
        except ValueError as err:
            raise NabixError(f"{path}: cannot read the expression of {target} ({err})") from None
        driven.append(target)
    for target in driven:
        if driven.count(target) > 1:
            raise NabixError(f"{path}: {target} has {driven.count(target)} drivers")
        if target not in outputs:
            raise NabixError(f"{path}: {target} is driven, but it is not an output of {name}")
    undriven = [p for p in outputs if p not in driven]
    if undriven:
        raise NabixError(f"{path}: output {undriven[0]} has no driver")

    if gates:
        if len(gates) != 1 or len(outputs) != 1 or assigns:
            raise NabixError(f"{path}: nabix lib reads one gate primitive that drives the one output")
        terminals = [t.strip() for t in gates[0][1].split(",")]
        if sorted(terminals[1:]) != sorted(inputs):
            raise NabixError(f"{path}: the {gates[0][0]} gate does not join the output to every input")
        return Cell(name, ports, gates[0][0], terminals[1:], outputs[0], drive_of(name, path))

    # ASSIGNS: CONSTANTS ON A TIE, OR ONE OUTPUT FROM THE INPUTS
    for target, tree in trees.items():
        for pin in [value for kind, value in leaves(tree) if kind == "pin"]:
            if pin in outputs:
                raise NabixError(f"{path}: the expression of {target} reads output {pin}")
            if pin not in inputs:
                raise NabixError(f"{path}: the expression of {target} reads {pin}, which is not an input of {name}")
    if not inputs:
        loose = [t for t, tree in trees.items() if tree[0] != "const"]
        if loose:
            raise NabixError(f"{path}: {loose[0]} of a cell without inputs must be 1'b0 or 1'b1")
        return Cell(name, ports, constants={t: tree[1] for t, tree in trees.items()})
    if len(outputs) != 1:
        raise NabixError(f"{path}: nabix lib reads one output driven from the inputs, not {len(outputs)}")
    output, tree = outputs[0], trees[outputs[0]]
    if any(kind == "const" for kind, _ in leaves(tree)):
        raise NabixError(f"{path}: the expression of {output} holds a constant; only a cell without inputs is a tie")
    cell = Cell(name, ports, "", inputs, output, drive_of(name, path), expression=tree)
    for pin in inputs:
        if not cell.sides(pin):
            raise NabixError(f"{path}: input {pin} never switches {output} in the expression")
    return cell


# LEVELS OF A REDUCED SWING, FROM THE CELL'S [[cell]] ENTRY OF SIGN-OFF
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEVEL = re.compile(rf"^\s*vdd\s*([-*])\s*({NUMBER})\s*$")


def level_value(given, vdd):
    """A level as sign-off states it (a number, "vdd - N" or "vdd * N") in volts at VDD, or None."""
    if isinstance(given, (int, float)) and not isinstance(given, bool):
        return float(given) if math.isfinite(given) else None
    match = LEVEL.match(given) if isinstance(given, str) else None
    if not match:
        return None
    number = float(match.group(2))
    return vdd - number if match.group(1) == "-" else vdd * number


def output_levels(cell, corner, root="."):
    """Highest 0 and lowest 1 of CELL's output at CORNER in volts, or None for a cell without levels."""
    path = Path(root) / CONFIG
    if not path.is_file():
        return None
    try:
        data = tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as err:
        raise NabixError(f"{path}: {err}") from None
    # levels in [library] would hold for the row cells, whose tables need the rails
    if "levels" in data.get("library", {}):
        raise NabixError(f"{path}: levels in [library]; nabix lib takes them from a cell's own [[cell]] entry")
    entries = [e for e in data.get("cell", []) if isinstance(e, dict) and e.get("name") == cell.name]
    if len(entries) > 1:
        raise NabixError(f"{path}: {cell.name} has {len(entries)} [[cell]] entries")
    if not entries or "levels" not in entries[0]:
        return None

    where = f"{path}: {cell.name}:"
    levels = entries[0]["levels"]
    if not isinstance(levels, dict) or not levels:
        raise NabixError(f"{where} levels must be a table of pins, such as {{Y = [0.95, 1.45]}}")
    others = [pin for pin in levels if pin != cell.output]
    if others:
        output = f" ({cell.output})" if cell.output else ""
        raise NabixError(f"{where} levels on {others[0]}, which is not the cell's output{output}")
    pair = levels[cell.output]
    if not isinstance(pair, list) or len(pair) != 2:
        raise NabixError(f"{where} levels of {cell.output} must be two values, highest 0 and lowest 1, not {pair!r}")
    values = [level_value(given, corner.vdd) for given in pair]
    for given, value in zip(pair, values):
        if value is None:
            raise NabixError(f'{where} level {given!r} of {cell.output} is neither a number nor "vdd - N" or "vdd * N"')
    low, high = values
    if low >= high:
        raise NabixError(f"{where} at {corner.name} the highest 0 of {cell.output} ({low:g} V) is not below its "
                         f"lowest 1 ({high:g} V)")
    if low <= 0 or high >= corner.vdd:
        raise NabixError(f"{where} at {corner.name} the levels of {cell.output} ({low:g} and {high:g} V) do not lie "
                         f"between 0 and {corner.vdd:g} V")
    return low, high


def at_level(value, bit, corner, levels=None):
    """Whether an output at VALUE volts is at level BIT: within 2% of VDD of its rail, or past a stated level."""
    if levels is None:
        return settled(value, bit * corner.vdd, corner)
    return value >= levels[1] if bit else value <= levels[0]


def level_text(bit, corner, levels=None):
    if levels is None:
        return f"at {bit * corner.vdd:g} V"
    return f"at or above {levels[1]:g} V" if bit else f"at or below {levels[0]:g} V"


# DECKS
def circuit(cell, corner, netlist):
    """The cell in its testbench: an ideal supply, a straight ramp on each input, a load on the output."""
    names = [p for p, _ in cell.ports]
    nodes = " ".join(n.lower() for n in names)
    params = ["ramp=0.1n", "cl=10f", "t1=1n", "t2=2n"] + [f"{p.lower()}0=0 {p.lower()}1=0" for p in cell.inputs]
    lines = [f".include {netlist}", f".param {' '.join(params)}", f"xdut {nodes} {cell.name}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for pin in cell.inputs:
        low, high = f"{{{pin.lower()}0}}", f"{{{pin.lower()}1}}"
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {low} {{t1}} {low} {{t1+ramp}} {high} {{t2}} {high} "
                     f"{{t2+ramp}} {low})")
    lines.append(f"cl {cell.output.lower()} 0 {{cl}}")
    return "\n".join(lines) + "\n"


@dataclass
class Point:
    pin: str
    side: dict
    sense: str
    slew: float          # ns, 10-90%
    load: float          # pF
    window: float = 0.0  # ns, each edge


def ramp_ns(slew):
    """Rail-to-rail time of the straight ramp whose 10-90% time is SLEW."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def timeline(point):
    """Start of the input's rising edge, of its falling edge, and the end of the run, in ns."""
    t1 = LEAD_NS
    t2 = t1 + ramp_ns(point.slew) + point.window
    return t1, t2, t2 + ramp_ns(point.slew) + point.window


def stimulus_lines(corner, point):
    """Parameters and the transient of one point: the pin rises, then falls, under its side state."""
    vdd = corner.vdd
    pin = point.pin.lower()
    t1, t2, end = timeline(point)
    lines = [f"alterparam ramp={ramp_ns(point.slew):.6g}n", f"alterparam cl={point.load:.6g}p",
             f"alterparam t1={t1:.6g}n", f"alterparam t2={t2:.6g}n", f"alterparam {pin}0=0",
             f"alterparam {pin}1={vdd:g}"]
    for side, level in point.side.items():
        lines += [f"alterparam {side.lower()}0={level * vdd:g}", f"alterparam {side.lower()}1={level * vdd:g}"]
    return lines + ["reset", f"tran 1p {end:.6g}n 0 {MAX_STEP_NS}n"]


def point_lines(cell, corner, point, index):
    """Control lines of one transient: the pin rises then falls, and both output edges are measured."""
    vdd = corner.vdd
    pin, out = point.pin.lower(), cell.output.lower()
    t1, t2, end = timeline(point)
    first = "rise" if point.sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    lines = stimulus_lines(corner, point)

    # each crossing is searched from its own input edge on, so that a glitch of the other edge is never taken
    def crossing(name, share, edge, start):
        lines.append(f"meas tran {name} when v({out})={share * vdd:.6g} td={start:.6g}n {edge}=1")

    for label, edge, start, stop, trig in (("a", first, t1, t2, "rise"), ("b", second, t2, end, "fall")):
        lines.append(f"meas tran d{label} trig v({pin}) val={DELAY_AT * vdd:.6g} td={start:.6g}n {trig}=1 "
                     f"targ v({out}) val={DELAY_AT * vdd:.6g} td={start:.6g}n {edge}=1")
        crossing(f"lo{label}", SLEW_LOW, edge, start)
        crossing(f"hi{label}", SLEW_HIGH, edge, start)
        lines.append(f"meas tran q{label} integ i(vvdd) from={start:.6g}n to={stop:.6g}n")
        lines.append(f"meas tran c{label} integ i(v{pin}) from={start:.6g}n to={stop:.6g}n")
        lines.append(f"meas tran y{label} find v({out}) at={stop - 0.001:.6g}n")
        rail = (1 - SETTLED) if edge == "rise" else SETTLED
        crossing(f"s{label}", rail, edge, start)
    names = [f"{k}{label}" for label in "ab" for k in ("d", "lo", "hi", "q", "c", "y", "s")]
    lines.append(f'echo "nabix point {index} ' + " ".join(f"{n}=$&{n}" for n in names) + '"')
    lines.append("destroy all")
    return lines


def swing_lines(cell, corner, point, index):
    """Control lines of one transient of a cell with a stated swing: the input's charge and the output at the
    end of each window, with no crossing measured, because 10% and 90% of VDD lie outside the swing."""
    pin, out = point.pin.lower(), cell.output.lower()
    t1, t2, end = timeline(point)
    lines = stimulus_lines(corner, point)
    for label, start, stop in (("a", t1, t2), ("b", t2, end)):
        lines.append(f"meas tran c{label} integ i(v{pin}) from={start:.6g}n to={stop:.6g}n")
        lines.append(f"meas tran y{label} find v({out}) at={stop - 0.001:.6g}n")
    names = ["ca", "ya", "cb", "yb"]
    lines.append(f'echo "nabix point {index} ' + " ".join(f"{n}=$&{n}" for n in names) + '"')
    lines.append("destroy all")
    return lines


def leakage_deck(cell, corner, netlist, states, levels=None):
    """An operating point in each input state, with the output's node set to the state's rail, or for a
    cell with LEVELS (highest 0, lowest 1) to the state's level.

    Y and F of FC-EPD form a latch, and an operating point of state 111 that starts from Y high lands on
    its unstable balance point (Y at 0.89 V at typ), so each solve starts from the rail that the state
    drives. Y of conv and QC never reaches a rail, and QC's solve of state 010 at slow that started from
    VDD landed 92 uV from the one that started from its level, with half the supply current; a 200 us
    hold settles at the latter, within 2%."""
    names = " ".join(p.lower() for p, _ in cell.ports)
    out = cell.output.lower()
    params = ["ynode=0"] + [f"{pin.lower()}v=0" for pin in cell.inputs]
    lines = [f"* nabix lib: leakage of {cell.name} at {corner.name}", header(corner).rstrip("\n"),
             f".include {netlist}", f".param {' '.join(params)}", f"xdut {names} {cell.name}", "vvdd vdd 0 {vdd}",
             "vvss vss 0 0", f"cl {out} 0 10f", f".nodeset v({out})={{ynode}}"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {{{pin.lower()}v}}" for pin in cell.inputs]
    lines += [".control", "set noaskquit"]
    for index, state in enumerate(states):
        lines += [f"alterparam {pin.lower()}v={level * corner.vdd:g}" for pin, level in state.items()]
        start = cell.value(state) * corner.vdd if levels is None else levels[1 if cell.value(state) else 0]
        lines += [f"alterparam ynode={start:g}", "reset", "op",
                  f'echo "nabix state {index} i=$&i(vvdd) y=$&v({out})"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_input(levels):
    """The PWL of an input that ramps up with the supply to its last level, holds it until the lead ends,
    then takes each of LEVELS (0 or 1) for a hold, switching through the typical ramp."""
    ramp = f"{ramp_ns(TYPICAL_SLEW):.6g}n"
    points = [f"0 0 {POWER_UP_NS:g}n {{vdd*{levels[-1]}}}"]
    for k, level in enumerate(levels):
        start = HOLD_LEAD_US + k * HOLD_US
        before = levels[k - 1] if k else levels[-1]
        points.append(f"{start:g}u {{vdd*{before}}} {{{start:g}u+{ramp}}} {{vdd*{level}}}")
    return f"pwl({' '.join(points)})"


HELD_SUPPLY = f"pwl(0 0 {POWER_UP_NS:g}n {{vdd}})"


def hold_deck(cell, corner, netlist, states):
    """One transient that powers up from 0 V, holds each input state for 2 us after a lead in the last one,
    and reads the VDD current over the last 100 ns of each hold."""
    names = " ".join(p.lower() for p, _ in cell.ports)
    out = cell.output.lower()
    lines = [f"* nabix lib: held states of {cell.name} at {corner.name}", header(corner).rstrip("\n"),
             f".include {netlist}", f"xdut {names} {cell.name}", f"vvdd vdd 0 {HELD_SUPPLY}",
             "vvss vss 0 0", f"cl {out} 0 10f"]
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {held_input([state[pin] for state in states])}")
    stop = HOLD_LEAD_US + len(states) * HOLD_US
    lines += [".control", "set noaskquit", f"save i(vvdd) v({out})", f"tran 1n {stop:g}u 0 {HOLD_STEP_NS:g}n uic"]
    for k in range(len(states)):
        end = HOLD_LEAD_US + (k + 1) * HOLD_US
        lines += [f"meas tran i{k} avg i(vvdd) from={end - HOLD_AVERAGE_NS * 1e-3:g}u to={end:g}u",
                  f"meas tran y{k} find v({out}) at={end:g}u", f'echo "nabix state {k} i=$&i{k} y=$&y{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(cell, corner, netlist, control):
    saved = [f"v({p.lower()})" for p in cell.inputs + [cell.output]]
    saved += ["i(vvdd)"] + [f"i(v{p.lower()})" for p in cell.inputs]
    return (f"* nabix lib: {cell.name} at {corner.name}\n{header(corner)}{circuit(cell, corner, netlist)}"
            f".control\nset noaskquit\nsave {' '.join(saved)}\n" + "\n".join(control) + "\n.endc\n.end\n")


# NGSPICE RUNS
def run_deck(text, folder, name, progress=None):
    """One ngspice session in FOLDER; returns the nabix lines of its output, or fails naming the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    output, found = [], []
    try:
        with subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, env=env) as session:
            for line in session.stdout:
                output.append(line)
                if line.startswith("nabix "):
                    found.append(line.strip())
                    if progress:
                        progress(line)
    except FileNotFoundError:
        raise NabixError("ngspice is not on PATH") from None
    text = "".join(output)
    (folder / f"{name}.log").write_text(text)
    if session.returncode != 0 or ERROR.search(text):
        first = next((line.strip() for line in output if ERROR.search(line)), f"exit {session.returncode}")
        raise NabixError(f"{path}: ngspice failed ({first[:160]}); see {folder / f'{name}.log'}")
    return found


def parse_values(line, path):
    """name=value pairs of one result line; a value that is not a number fails, naming the deck."""
    values = {}
    for word in line.split()[3:]:
        key, _, text = word.partition("=")
        try:
            values[key] = float(text)
        except ValueError:
            raise NabixError(f"{path}: measure {key} has no value ({word})") from None
        if not math.isfinite(values[key]):
            raise NabixError(f"{path}: measure {key} is {text}")
    return values


# CHARACTERISATION OF ONE CELL AT ONE CORNER
def arcs_of(cell):
    return [(pin, side, sense) for pin in cell.inputs for side, sense in cell.sides(pin)]


def edges(point):
    """Output direction of the first (input rising) and second (input falling) edge of a point."""
    return ("rise", "fall") if point.sense == "positive_unate" else ("fall", "rise")


def read_results(lines, kind, count, path):
    """The values of the result lines of KIND ('point' or 'state'), in order; a missing one fails, naming the deck."""
    found = {}
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[1] == kind:
            found[int(words[2])] = parse_values(line, path)
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise NabixError(f"{path}: no result for {kind} {missing[0]} of {count}")
    return [found[k] for k in range(count)]


def read_points(lines, count, path):
    return read_results(lines, "point", count, path)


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


def settled(value, rail, corner):
    return abs(value - rail) <= SETTLED * corner.vdd * 2


def keep_slowest(entries, key, entry):
    """A table entry is that of the slowest side state."""
    if key not in entries or entry["delay"] > entries[key]["delay"]:
        entries[key] = entry


def keep_largest(capacitances, pin, value):
    """A pin's capacitance (rise, fall) is that of the side state that loads it most."""
    if pin not in capacitances or sum(value) > sum(capacitances[pin]):
        capacitances[pin] = value


def leakage(cell, corner, netlist, folder, log, levels=None):
    """Leakage power of each input state, and the states taken from a hold because their solve missed."""
    states = cell.states()
    bits = [cell.value(state) for state in states]
    try:
        leaks = read_results(run_deck(leakage_deck(cell, corner, netlist, states, levels), folder, "leakage"),
                             "state", len(states), folder / "leakage.sp")
        missed = [k for k, bit in enumerate(bits) if not at_level(leaks[k]["y"], bit, corner, levels)]
    except NabixError as err:
        # FC-EPD NOR4's latch at typ: the solve of some states finds no operating point at all
        if not UNSOLVED.search(str(err)):
            raise
        log(f"{cell.name} {corner.name}: an operating point has no solution ({err}), so the leakage of every "
            "state comes from a 2 us hold")
        leaks, missed = None, list(range(len(states)))
    if missed:
        # FC-EPD's latch: the solve of state 111 at slow lands on its balance point even from Y at 0 V
        held = read_results(run_deck(hold_deck(cell, corner, netlist, states), folder, "held"), "state",
                            len(states), folder / "held.sp")
        for k in missed if leaks else []:
            log(f"{cell.name} {corner.name}: the operating point of state {states[k]} holds {cell.output} at "
                f"{leaks[k]['y']:.3g} V, so its leakage comes from a 2 us hold")
        leaks = [held[k] if k in missed else leaks[k] for k in range(len(states))]
    powers = []
    for index, state in enumerate(states):
        if not at_level(leaks[index]["y"], bits[index], corner, levels):
            raise NabixError(f"{folder / 'held.sp'}: in state {state} {cell.output} is at {leaks[index]['y']:.3g} V "
                             f"at the end of its hold, not {level_text(bits[index], corner, levels)}")
        powers.append((state, -leaks[index]["i"] * corner.vdd))
    return powers, [states[k] for k in missed]


def tie_deck(cell, corner, netlist):
    """One operating point of a tie cell, with no node set, so that a tie with a second stable state can show it."""
    names = " ".join(p.lower() for p, _ in cell.ports)
    outputs = [pin.lower() for pin in cell.constants]
    lines = [f"* nabix lib: leakage of {cell.name} at {corner.name}", header(corner).rstrip("\n"),
             f".include {netlist}", f"xdut {names} {cell.name}", "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"cl{out} {out} 0 10f" for out in outputs]
    lines += [".control", "set noaskquit", "op",
              'echo "nabix state 0 i=$&i(vvdd) ' + " ".join(f"{out}=$&v({out})" for out in outputs) + '"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tie_power(cell, corner, values, path):
    """Leakage power of a tie cell from its operating point VALUES; every output must sit at its rail."""
    for pin, bit in cell.constants.items():
        if not settled(values[pin.lower()], bit * corner.vdd, corner):
            raise NabixError(f"{path}: {pin} is at {values[pin.lower()]:.3g} V, not {level_text(bit, corner)}")
    current = -values["i"]
    return 0.0 if abs(current) < TIE_FLOOR_A else current * corner.vdd


def tie_leakage(cell, corner, netlist, folder):
    path = folder / "leakage.sp"
    values = read_results(run_deck(tie_deck(cell, corner, netlist), folder, "leakage"), "state", 1, path)[0]
    return tie_power(cell, corner, values, path)


def side_states(cell, pin):
    """Every state of the other inputs, with the sense of PIN's arc there or None where the output holds."""
    senses = {tuple(sorted(side.items())): sense for side, sense in cell.sides(pin)}
    others = [p for p in cell.inputs if p != pin]
    states = [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]
    return [(state, senses.get(tuple(sorted(state.items())))) for state in states]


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
    from . import libwriter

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
