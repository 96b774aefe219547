"""The cell model that lib, sweep and report read: ports, function, the side states of each arc, the drive."""
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import NabixError, text_of, verilog
from .expression import Parser, evaluate, leaves, primitive_tree, written
from .grid import LOADS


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


def arcs_of(cell):
    return [(pin, side, sense) for pin in cell.inputs for side, sense in cell.sides(pin)]


def side_states(cell, pin):
    """Every state of the other inputs, with the sense of PIN's arc there or None where the output holds."""
    senses = {tuple(sorted(side.items())): sense for side, sense in cell.sides(pin)}
    others = [p for p in cell.inputs if p != pin]
    states = [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]
    return [(state, senses.get(tuple(sorted(state.items())))) for state in states]
