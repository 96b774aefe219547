import itertools
import math
import os
import re
import shutil
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import NabixError, UsageError, gen, library, locked, ratings, text_of, waveform
from .cellmodel import read_cell
from .locked import chosen_corners
from .decks import HELD_SUPPLY, HOLD_AVERAGE_NS, HOLD_LEAD_US, HOLD_STEP_NS, HOLD_US, OPTIONS, header, held_input, ramp_ns
from .grid import TYPICAL_SLEW
from .session import Session

BUILD = Path("build")

# STIMULUS AND GRID
RAMP_NS = ramp_ns(TYPICAL_SLEW)  # straight input ramp, 100 ps from 10% to 90%, as the Liberty's typical slew
LOADS_PF = [0.05, 0.1, 0.2, 0.5, 1.0]
LOAD_SWEEP_VDD = 2.5
SIDE_VDD, SIDE_LOAD_PF = 2.5, 0.2   # every held-input assignment runs here; the other points take each input's slowest
VDD_STEP = 0.1
OWN_LEVEL_LOAD_PF = 0.2         # own levels are read at this load, for every rival alike
OWN_LEVEL_AFTER_NS = 10.0
LEAD_NS = 1.0
WINDOW_NS = 15.0                # each edge of a delay point, at least; 60 ns per pF above that
WINDOW_NS_PER_PF = 60.0
MAX_STEP_NS = 0.2

# TOGGLE SEARCH
BAND = 0.1                      # settled within 10% of the rail, or of the own swing
LOWER_HZ = 10e6
UPPER_HZ = 3e9                  # below 1 / (2.5 x 125 ps) = 3.2 GHz
UNJUDGED, JUDGED = 2, 4
STEPS = 6
STEP_OF_PERIOD = 0.0237         # never a whole fraction of the period, so no step lands on a PULSE corner
# a run that ngspice stops is run again with its largest step times each of these in turn
RETRY_STEPS = (0.578, 0.334)

# SUPPLY CURRENT
STATED_HZ = 50e6
STATED_VDD = 2.5

HBT_FIGURES = ("vce", "vbe", "vbe_rev", "vcb", "ic")


@dataclass
class Hbt:
    name: str                   # Q1 (pull-up), Q2 (pull-down) or the instance's own name
    instance: str
    collector: str
    base: str
    emitter: str
    nx: int


@dataclass
class Dut:
    cell: str
    ports: list
    inputs: list
    output: str
    netlist: Path
    hbts: list = field(default_factory=list)
    card: ratings.Card = None
    sources: dict = field(default_factory=dict)   # digests of the build record and the netlist, as swept
    sides: dict = None          # input: [(levels of the other inputs, sense)], from the Verilog model
    model: Path = None          # where the sides come from: the Verilog model, or a kit cell's function


# INPUT CHECKS
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number with its scale suffix (0.2p, 50meg); an unknown suffix is a usage error."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise UsageError(f"{text}: not a number")
    number, suffix = match.groups()
    if suffix not in SUFFIX:
        raise UsageError(f"{text}: unknown SPICE suffix {suffix!r} (known: f p n u m k meg g t)")
    return float(number) * SUFFIX[suffix]


def supply_range(text):
    """2.0:3.3 gives 2.0 to 3.3 V by 0.1 V; one value gives that supply alone."""
    parts = text.split(":")
    if len(parts) > 2:
        raise UsageError(f"--vdd {text}: give LOW:HIGH or one value")
    low, high = (spice_number(p) for p in (parts[0], parts[-1]))
    if not 0 < low <= high:
        raise UsageError(f"--vdd {text}: the range must rise from a positive supply")
    count = round((high - low) / VDD_STEP)
    if abs(low + count * VDD_STEP - high) > 1e-6:
        raise UsageError(f"--vdd {text}: the ends must be {VDD_STEP} V apart a whole number of times")
    return [round(low + k * VDD_STEP, 6) for k in range(count + 1)]


def toggle_supplies(supplies, served=()):
    """The ends of the range and 2.5 V, with the supplies of the corners that the swept corner serves."""
    inside = {vdd for vdd in (LOAD_SWEEP_VDD, *served) if supplies[0] <= vdd <= supplies[-1]}
    return sorted({supplies[0], supplies[-1]} | inside)


def with_corner_supplies(supplies, root="."):
    """The range with every locked corner's own supply inside it (2.25 and 2.75 V fall between its steps)."""
    inside = {round(c.vdd, 6) for c in locked.corners(root).values() if supplies[0] <= c.vdd <= supplies[-1]}
    return sorted(set(supplies) | inside)


# THE CELL UNDER TEST
def read_dut(cell_name, netlist, root="."):
    """Ports, inputs, output and the HBTs of CELL in NETLIST, with the ratings of each HBT's model."""
    netlist = Path(netlist)
    cell = read_cell(cell_name, root)
    text = re.sub(r"\n\+", " ", text_of(netlist))
    subckt = re.search(rf"^\.subckt\s+{re.escape(cell_name)}\s+([^\n]*)\n(.*?)^\.ends", text, re.I | re.M | re.S)
    if not subckt:
        raise NabixError(f"{netlist}: no subcircuit {cell_name}")
    ports = subckt.group(1).split()
    if [p.lower() for p in ports] != [p.lower() for p, _ in cell.ports]:
        raise NabixError(f"{netlist}: ports of {cell_name} are {' '.join(ports)}, not those of its Verilog model")
    model = Path(root) / "cells" / cell_name / f"{cell_name}.v"
    dut = Dut(cell_name, ports, cell.inputs, cell.output, netlist.absolute(),
              sides={pin: cell.sides(pin) for pin in cell.inputs}, model=model)
    for pin in dut.inputs:
        sides(dut, pin)
    names = {p.lower() for p in ports}
    for line in subckt.group(2).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or not words[5].lower().startswith("npn"):
            continue
        model = words[5]
        card = ratings.read_card(model)
        if dut.card and dut.card.model != card.model:
            raise NabixError(f"{netlist}: HBTs of more than one model ({dut.card.model}, {card.model})")
        dut.card = card
        nx = re.search(r"\bnx\s*=\s*(\d+)\b", line, re.I)
        if not nx:
            raise NabixError(f"{netlist}: {words[0]} has no nx")
        collector, base, emitter = (w.lower() for w in words[1:4])
        node = {n: (f"{n}" if n in names else f"xdut.{n}") for n in (collector, base, emitter)}
        output, vss, vdd = cell.output.lower(), "vss", "vdd"
        if collector == vdd and emitter == output:
            name = "Q1"
        elif collector == output and emitter == vss:
            name = "Q2"
        else:
            name = words[0].upper().removeprefix("X")
        dut.hbts.append(Hbt(name, words[0].lower(), node[collector], node[base], node[emitter], int(nx.group(1))))
    if len({h.name for h in dut.hbts}) != len(dut.hbts):
        raise NabixError(f"{netlist}: two HBTs of {cell_name} hold the same place")
    return dut


# HELD INPUTS
def sides(dut, pin):
    """The levels of the other inputs under which PIN alone moves the output, as read from the Verilog model,
    in the order of counting up with the first other input as the highest bit."""
    if dut.sides is None:
        raise NabixError(f"{dut.cell}: no Verilog model read, so the held levels of {pin} are unknown")
    found = dut.sides.get(pin)
    if not found:
        raise NabixError(f"{dut.model}: input {pin} never moves {dut.output}")
    for levels, sense in found:
        # the delay edges are named for an inverting arc; a positive unate arc would swap tpLH and tpHL
        if sense != "negative_unate":
            raise NabixError(f"{dut.model}: {pin} moves {dut.output} the same way as itself with "
                             f"{side_text(dut, levels)}; the sweep measures inverting arcs only")
    return [dict(levels) for levels, _ in found]


def side_text(dut, side):
    """The held levels in port order, as 'A2=1 B=0'."""
    return " ".join(f"{pin}={side[pin]}" for pin in dut.inputs if pin in side)


def held(dut, pin, side=None):
    """The levels of the other inputs while PIN moves: SIDE, or without it the one assignment of PIN."""
    others = [p for p in dut.inputs if p != pin]
    if pin not in dut.inputs:
        raise NabixError(f"{dut.cell}: {pin} is not an input")
    found = sides(dut, pin)
    if side is None:
        if len(found) > 1:
            raise NabixError(f"{dut.cell}: {pin} moves {dut.output} under {len(found)} assignments; name one")
        return found[0]
    if sorted(side) != sorted(others) or any(side[p] not in (0, 1) for p in others):
        raise NabixError(f"{dut.cell}: held levels {side} do not set each of {' '.join(others)} to 0 or 1")
    if side not in found:
        raise NabixError(f"{dut.model}: {pin} does not move {dut.output} with {side_text(dut, side)}")
    return dict(side)


def slowest_sides(dut, rows):
    """Each input's slowest assignment among delay ROWS of one point, by the order of slowest()."""
    found = {}
    for pin in dut.inputs:
        own = [row for row in rows if row["pin"] == pin]
        if not own:
            raise NabixError(f"{dut.cell}: no delay run of {pin} to choose its held levels from")
        found[pin] = slowest(own)["held"]
    return found


def q2_of(dut):
    return next((h for h in dut.hbts if h.name == "Q2"), None)


def saved(dut):
    vectors = ["v(vdd)", "v(vss)", "i(vvdd)", f"v({dut.output.lower()})"] + [f"v({p.lower()})" for p in dut.inputs]
    for hbt in dut.hbts:
        vectors += [f"v({n})" for n in (hbt.collector, hbt.base, hbt.emitter)]
        vectors.append(f"@q.xdut.{hbt.instance}.{dut.card.device}[ic]")
    return list(dict.fromkeys(vectors))


# CIRCUITS, ONE PER KIND OF RUN
def circuit(dut, models, sources, kind, supply="{vdd}"):
    """The cell between ideal supplies with a load; SOURCES are the input lines."""
    nodes = " ".join(p.lower() for p in dut.ports)
    lines = [f"* nabix sweep: {dut.cell}, {kind}", models, f".include {dut.netlist}",
             ".param cl=0.2p ramp=" + f"{RAMP_NS}n", f"xdut {nodes} {dut.cell}", f"vvdd vdd 0 {supply}", "vvss vss 0 0",
             f"cl {dut.output.lower()} 0 {{cl}}", *sources]

    # A delay or toggle run starts with its input high under a side that lets it move Y, and every input is
    # negative unate, so Y starts low. Without the hint the operating point of bc_aoi21_fcepd at 2.7 V and
    # typ found no solution, and at 2.6 V it landed on the Y-F latch's balance point.
    if kind in ("delay", "toggle"):
        lines.append(f".nodeset v({dut.output.lower()})=0")
    return "\n".join(lines + [".end"]) + "\n"


# An input that holds still has its edges moved past the end of every run, so that no two sources
# put breakpoints at the same times, which stopped ngspice at an edge.
STILL_NS = 1e9


def delay_sources(dut):
    """Each input starts at its level (1 for VDD, 0 for 0 V), falls at its t1, rises at its t2 and falls again at
    its t3."""
    lines = []
    for pin in dut.inputs:
        name = pin.lower()
        high = f"{{vdd*{name}_level}}"
        lines.append(f".param {name}_level=1 {name}_t1={STILL_NS:g}n {name}_t2={2 * STILL_NS:g}n "
                     f"{name}_t3={3 * STILL_NS:g}n")
        lines.append(f"v{name} {name} 0 pwl(0 {high} {{{name}_t1}} {high} {{{name}_t1+ramp}} 0 {{{name}_t2}} 0 "
                     f"{{{name}_t2+ramp}} {high} {{{name}_t3}} {high} {{{name}_t3+ramp}} 0)")
    return lines


def toggle_sources(dut):
    """Each input toggles from its level after its delay td, with a 50% duty cycle between 50% crossings."""
    lines = [".param period=10n"]
    for pin in dut.inputs:
        name = pin.lower()
        lines.append(f".param {name}_level=1 {name}_td={STILL_NS:g}n")
        lines.append(f"v{name} {name} 0 pulse({{vdd*{name}_level}} 0 {{{name}_td}} {{ramp}} {{ramp}} {{period/2-ramp}} "
                     f"{{period}})")
    return lines


def moving(dut, pin, times, side=None):
    """alterparam values that switch PIN at TIMES (name: ns) and hold the other inputs still at SIDE's levels."""
    levels = held(dut, pin, side)
    params = {}
    for other in dut.inputs:
        for k, (name, value) in enumerate(times.items()):
            params[f"{other.lower()}_{name}"] = f"{value:.9g}n" if other == pin else f"{(k + 1) * STILL_NS:g}n"
        params[f"{other.lower()}_level"] = 1 if other == pin else levels[other]
    return params


def hold_sources(dut, states):
    """The inputs step through STATES, one hold each, after a power-up and a lead in the last state; never an
    operating point, because Y and F of FC-EPD form a latch whose unstable balance point a DC solve can land on."""
    return [f"v{pin.lower()} {pin.lower()} 0 {held_input([state[index] for state in states])}"
            for index, pin in enumerate(dut.inputs)]


# ONE CORNER OF ONE VARIANT IN A SESSION
class Bench:
    def __init__(self, session, dut, models, log, label):
        self.session, self.dut, self.models, self.log, self.label = session, dut, models, log, label
        self.loaded = None
        self.rows = []
        self.runs = 0
        self.retried = []
        self.vectors = saved(dut)

    def load(self, kind, sources, supply="{vdd}"):
        if self.loaded == kind:
            return
        path = self.session.folder / f"{self.dut.cell}.{kind.replace(' ', '_')}.cir"
        path.write_text(circuit(self.dut, self.models, sources, kind, supply))
        commands = ([] if self.loaded is None else ["remcirc"]) + [f"source {path.name}"]
        self.session.run(commands, f"{self.label}: loading {path}")
        self.loaded = kind

    def transient(self, params, stop_ns, step_ns, what, uic=False):
        """One run; where ngspice stops it, again with each smaller largest step of RETRY_STEPS, and a stop of
        the last is an error. Q1 at slow and 3.3 V stalls at some step sizes: near 430 MHz with Q2 at Nx = 4,
        and at 853 MHz with Nx = 2, where the first smaller step stalled too and the second ran."""
        setup = [f"alterparam {key}={value}" for key, value in params.items()]
        steps = [step_ns] + [step_ns * factor for factor in RETRY_STEPS]
        for attempt, step in enumerate(steps):
            again = f", run again with a largest step of {step:.4g} ns" if attempt else ""
            self.runs += 1
            try:
                return self.session.transient(setup, stop_ns, step, self.vectors, f"{self.label}: {what}{again}", uic)
            except NabixError as err:
                if attempt == len(steps) - 1:
                    raise
                if not attempt:
                    self.retried.append(what)
                self.log(f"{err}; running it again with a largest step of {steps[attempt + 1]:.4g} ns")

    def stress(self, waves):
        """Peak figures of every HBT over a run, and the ratings they pass."""
        found, over = {}, []
        for hbt in self.dut.hbts:
            current = waves[f"@q.xdut.{hbt.instance}.{self.dut.card.device}[ic]"]
            figures = waveform.peaks(*(waves[f"v({n})"] for n in (hbt.collector, hbt.base, hbt.emitter)), current)
            found[hbt.name] = figures
            over += [(hbt.name, *item) for item in ratings.past(figures, self.dut.card, hbt.nx)]
        return found, over

    # DELAY POINTS
    def delay_waves(self, pin, vdd, load_pf, side=None):
        """The run of a delay point: PIN falls, rises, then falls, each edge followed by a window, with the other
        inputs at SIDE's levels; returns the waveforms and the start of each edge and the end, in ns."""
        window = max(WINDOW_NS, WINDOW_NS_PER_PF * load_pf)
        t1 = LEAD_NS
        t2 = t1 + RAMP_NS + window
        t3 = t2 + RAMP_NS + window
        stop = t3 + RAMP_NS + window
        self.load("delay", delay_sources(self.dut))
        levels = held(self.dut, pin, side)
        params = {"vdd": f"{vdd:g}", "cl": f"{load_pf:g}p",
                  **moving(self.dut, pin, {"t1": t1, "t2": t2, "t3": t3}, levels)}
        waves = self.transient(params, stop, MAX_STEP_NS, f"delay of {pin} at {vdd:g} V, {load_pf:g} pF "
                               f"({side_text(self.dut, levels)})")
        return waves, (t1, t2, t3, stop)

    def delay_point(self, pin, vdd, load_pf, side=None):
        levels = held(self.dut, pin, side)
        waves, (t1, t2, t3, stop) = self.delay_waves(pin, vdd, load_pf, levels)
        time, y, source = waves["time"], waves[f"v({self.dut.output.lower()})"], waves[f"v({pin.lower()})"]
        fall = waveform.delay(time, source, y, vdd, "rise", "fall", t2 * 1e-9)
        rise = waveform.delay(time, source, y, vdd, "fall", "rise", t3 * 1e-9)
        t2_mid = waveform.crossing(time, source, vdd / 2, "rise", t2 * 1e-9)
        t3_mid = waveform.crossing(time, source, vdd / 2, "fall", t3 * 1e-9)
        row = {"kind": "delay", "pin": pin, "side": side_text(self.dut, levels), "held": levels, "vdd": vdd,
               "load_pf": load_pf, "tplh_ps": none_or(rise, 1e12), "tphl_ps": none_or(fall, 1e12),
               "tpd_ps": None if rise is None or fall is None else (rise + fall) * 0.5e12,
               "own_high": waveform.value_at(time, y, t3_mid + OWN_LEVEL_AFTER_NS * 1e-9),
               "own_low": waveform.value_at(time, y, t2_mid + OWN_LEVEL_AFTER_NS * 1e-9),
               "settle_rise_ns": none_or(waveform.settle_time(time, source, y, vdd, "fall", vdd, BAND * vdd,
                                                              t3 * 1e-9, stop * 1e-9, "rise"), 1e9),
               "settle_fall_ns": none_or(waveform.settle_time(time, source, y, vdd, "rise", 0.0, BAND * vdd,
                                                              t2 * 1e-9, t3 * 1e-9, "fall"), 1e9)}
        swing = abs(row["own_high"] - row["own_low"])
        row["own_settle_rise_ns"] = none_or(waveform.settle_time(time, source, y, vdd, "fall", row["own_high"],
                                                                 BAND * swing, t3 * 1e-9, stop * 1e-9, "rise"), 1e9)
        row["own_settle_fall_ns"] = none_or(waveform.settle_time(time, source, y, vdd, "rise", row["own_low"],
                                                                 BAND * swing, t2 * 1e-9, t3 * 1e-9, "fall"), 1e9)
        # supply charge of one fall and one rise, for the supply current's cross-check
        row["cycle_charge_pc"] = -waveform.mean(time, waves["i(vvdd)"], t2 * 1e-9, stop * 1e-9) * (stop - t2) * 1e3
        q2 = q2_of(self.dut)
        if q2:
            state = waveform.q2_state(time, y, waves[f"v({q2.base})"], vdd, t2 * 1e-9)
            row.update({"q2_crossed": state["crossed"], "q2_nb2_v": state.get("nb2"), "q2_y_v": state.get("y"),
                        "q2_saturated": state.get("saturated")})
        row["hbt"], row["over"] = self.stress(waves)
        self.rows.append(row)
        self.log(f"{self.label}: delay {pin} ({row['side']}) {vdd:g} V {load_pf:g} pF: "
                 f"{text_or(row['tplh_ps'], '{:.0f}')}/{text_or(row['tphl_ps'], '{:.0f}')} ps")
        return row

    # TOGGLE RUNS
    def toggle_run(self, pin, vdd, load_pf, frequency, criteria, side=None):
        """PIN toggles at FREQUENCY with the other inputs at SIDE's levels; CRITERIA maps a figure to (high, low,
        band), and each is judged on every cycle."""
        levels = held(self.dut, pin, side)
        period = 1e9 / frequency
        td = LEAD_NS
        stop = td + (UNJUDGED + JUDGED + 0.05) * period
        self.load("toggle", toggle_sources(self.dut))
        waves = self.transient({"vdd": f"{vdd:g}", "cl": f"{load_pf:g}p", "period": f"{period:.9g}n",
                                **moving(self.dut, pin, {"td": td}, levels)},
                               stop, period * STEP_OF_PERIOD,
                               f"toggle of {pin} at {vdd:g} V, {frequency / 1e6:.4g} MHz ({side_text(self.dut, levels)})")
        ends = []
        for k in range(UNJUDGED, UNJUDGED + JUDGED):
            start = td + k * period
            ends += [((start + period / 2) * 1e-9, "high"), ((start + period) * 1e-9, "low")]
        y = waves[f"v({self.dut.output.lower()})"]
        verdicts = {figure: waveform.judge_cycles(waves["time"], y, ends, high, low, band)
                    for figure, (high, low, band) in criteria.items()}
        row = {"kind": "toggle", "pin": pin, "side": side_text(self.dut, levels), "held": levels, "vdd": vdd,
               "load_pf": load_pf, "freq_mhz": frequency / 1e6,
               **{f"settles_{figure.replace(' ', '_')}": passed for figure, (passed, _) in verdicts.items()}}
        row["hbt"], row["over"] = self.stress(waves)
        self.rows.append(row)
        self.log(f"{self.label}: toggle {pin} {vdd:g} V {frequency / 1e6:.4g} MHz: " +
                 ", ".join(f"{figure} {'settles' if passed else 'misses'}" for figure, (passed, _) in verdicts.items()))
        return verdicts, waves, row

    def supply_current(self, pin, vdd, load_pf, frequency, side=None):
        _, waves, row = self.toggle_run(pin, vdd, load_pf, frequency, {"rails": (vdd, 0.0, BAND * vdd)}, side)
        period = 1 / frequency
        start = LEAD_NS * 1e-9 + UNJUDGED * period
        current = -waveform.mean(waves["time"], waves["i(vvdd)"], start, start + JUDGED * period)
        row.update({"kind": "supply current", "current_ua": current * 1e6})
        return row

    def static_current(self, vdd, load_pf):
        states = list(itertools.product((0, 1), repeat=len(self.dut.inputs)))
        self.load("hold", hold_sources(self.dut, states), HELD_SUPPLY)
        stop = (HOLD_LEAD_US + len(states) * HOLD_US) * 1e3 + HOLD_STEP_NS
        waves = self.transient({"vdd": f"{vdd:g}", "cl": f"{load_pf:g}p"}, stop, HOLD_STEP_NS,
                               f"static current at {vdd:g} V", uic=True)
        found = []
        for k, state in enumerate(states):
            end = (HOLD_LEAD_US + (k + 1) * HOLD_US) * 1e-6
            start = end - HOLD_AVERAGE_NS * 1e-9
            current = -waveform.mean(waves["time"], waves["i(vvdd)"], start, end)
            level = waveform.value_at(waves["time"], waves[f"v({self.dut.output.lower()})"], end)
            found.append({"state": "".join(map(str, state)), "current_na": current * 1e9, "y": level})
        row = {"kind": "static current", "vdd": vdd, "load_pf": load_pf, "states": found,
               "current_ua": max(s["current_na"] for s in found) * 1e-3}
        row["hbt"], row["over"] = self.stress(waves)
        self.rows.append(row)
        self.log(f"{self.label}: static current at {vdd:g} V: worst {row['current_ua'] * 1e3:.3g} nA")
        return row


def none_or(value, scale):
    return None if value is None else value * scale


def text_or(value, form, missing="no transition"):
    return missing if value is None else form.format(value)


# TOGGLE SEARCH
@dataclass
class Toggle:
    rate_hz: float = None        # highest frequency that settled, or the upper bound with greater = True
    greater: bool = False
    ceiling_hz: float = None     # lowest frequency that missed
    reason: str = ""
    runs: int = 0


def search(passes, lower, upper, estimate=None, steps=STEPS):
    """Highest frequency at which PASSES(frequency) holds, from both bounds, a bracket around ESTIMATE and bisection.

    PASSES returns (passed, reason) and raises on a failed run, which is never taken as a miss."""
    result = Toggle()

    def run(frequency):
        result.runs += 1
        return passes(frequency)

    passed, reason = run(lower)
    if not passed:
        result.reason = f"misses at the lower bound {lower / 1e6:g} MHz: {reason}"
        return result
    passed, _ = run(upper)
    if passed:
        result.rate_hz, result.greater = upper, True
        return result
    low, high = lower, upper
    if estimate:
        for frequency in (estimate / 2, estimate * 2):
            if low < frequency < high:
                passed, _ = run(frequency)
                if passed:
                    low = frequency
                else:
                    high = frequency
    for _ in range(steps):
        middle = math.sqrt(low * high)
        passed, _ = run(middle)
        if passed:
            low = middle
        else:
            high = middle
    result.rate_hz, result.ceiling_hz = low, high
    return result


def estimate(rise_ns, fall_ns):
    """1 / (2 max(t_rise, t_fall)) from single-edge settle times, for a 50% duty input."""
    if rise_ns is None or fall_ns is None:
        return None
    return 1e9 / (2 * max(rise_ns, fall_ns, 1e-3))


# ONE VARIANT AT ONE CORNER
def slowest(rows):
    """The delay row of the slowest input: no transition first, then the largest mean delay."""
    return max(rows, key=lambda r: (r["tpd_ps"] is None, r["tpd_ps"] or 0.0))


def measure(bench, supplies, load_pf, served=()):
    """Every figure of the sweep for one variant at one corner, with the toggle rate and static current at the
    SERVED corners' supplies too; returns the figures by kind."""
    dut = bench.dut
    points = {}

    def delays(vdd, load):
        key = (round(vdd, 6), round(load, 6))
        if key not in points:
            if key == (SIDE_VDD, SIDE_LOAD_PF):
                points[key] = [bench.delay_point(pin, vdd, load, side)
                               for pin in dut.inputs for side in sides(dut, pin)]
                chosen.update(slowest_sides(dut, points[key]))
            else:
                points[key] = [bench.delay_point(pin, vdd, load, chosen[pin]) for pin in dut.inputs]
        return points[key]

    # An input with one assignment needs no choice, so a NAND3 runs its points in the same order as ever;
    # one with several takes its slowest at the side point, which then runs first.
    chosen = {pin: found[0] for pin in dut.inputs if len(found := sides(dut, pin)) == 1}
    if len(chosen) < len(dut.inputs):
        delays(SIDE_VDD, SIDE_LOAD_PF)

    for load in LOADS_PF:
        delays(LOAD_SWEEP_VDD, load)
    for vdd in supplies:
        delays(vdd, load_pf)

    toggles = {}
    for vdd in toggle_supplies(supplies, served):
        worst = slowest(delays(vdd, load_pf))
        own = slowest(delays(vdd, OWN_LEVEL_LOAD_PF))
        high, low = own["own_high"], own["own_low"]
        swing = high - low
        pin, side = worst["pin"], worst["held"]
        criteria = {"rails": (vdd, 0.0, BAND * vdd), "own swing": (high, low, BAND * abs(swing))}
        runs = {}

        def verdict(figure, frequency, vdd=vdd, pin=pin, side=side, criteria=criteria, runs=runs):
            if frequency not in runs:
                runs[frequency] = bench.toggle_run(pin, vdd, load_pf, frequency, criteria, side)[0]
            return runs[frequency][figure]

        rail_rate = search(lambda f: verdict("rails", f), LOWER_HZ, UPPER_HZ,
                           estimate(worst["settle_rise_ns"], worst["settle_fall_ns"]))
        name_the_swing(rail_rate, low, high, vdd)
        own_rate = (search(lambda f: verdict("own swing", f), LOWER_HZ, UPPER_HZ,
                           estimate(worst["own_settle_rise_ns"], worst["own_settle_fall_ns"])) if swing > 0
                    else Toggle(reason=f"no swing: Y is {high:.3f} V and {low:.3f} V 10 ns after the edges"))
        toggles[vdd] = {"pin": pin, "side": worst["side"], "rails": rail_rate, "own": own_rate, "own_high": high,
                        "own_low": low, "load_pf": load_pf, "runs": len(runs)}
        bench.log(f"{bench.label}: toggle rate at {vdd:g} V: {toggle_text(rail_rate)}, own swing {toggle_text(own_rate)}")

    stated = slowest(delays(STATED_VDD, load_pf))
    supply = bench.supply_current(stated["pin"], STATED_VDD, load_pf, STATED_HZ, stated["held"])
    static = {vdd: bench.static_current(vdd, load_pf) for vdd in toggle_supplies(supplies, served)}
    return {"points": points, "toggles": toggles, "supply": supply, "static": static, "sides": chosen}


def short_of_the_rails(low, high, vdd):
    """Y's own levels stop outside a rail's band at one end or both."""
    return high < (1 - BAND) * vdd or low > BAND * vdd


def name_the_swing(toggle, low, high, vdd):
    """A rail-to-rail toggle rate that is none because Y's own levels stop short of a rail's band says so."""
    if toggle.rate_hz is None and short_of_the_rails(low, high, vdd):
        toggle.reason = f"Y swings from {low:.2f} to {high:.2f} V 10 ns after the edges, short of the rails; " + toggle.reason


def toggle_text(toggle):
    if toggle.rate_hz is None:
        return f"none ({toggle.reason})"
    return f"{'> ' if toggle.greater else ''}{toggle.rate_hz / 1e6:.4g} MHz"


# SESSIONS
def models_of(corner):
    return header(corner).rstrip("\n")


def run_corner(duts, corner, supplies, load_pf, folder, log, served=()):
    """One ngspice session for every variant at CORNER; returns results by cell and the session's figures."""
    begun = clock.monotonic()
    results = {}
    shutil.rmtree(folder, ignore_errors=True)
    with Session(folder) as session:
        for dut in duts:
            bench = Bench(session, dut, models_of(corner), log, f"{dut.cell} {corner.name}")
            results[dut.cell] = measure(bench, supplies, load_pf, served)
            results[dut.cell]["rows"] = bench.rows
            results[dut.cell]["runs"] = bench.runs
            results[dut.cell]["retried"] = bench.retried
            session.run(["remcirc"], f"{dut.cell} {corner.name}: unloading")
        peak = session.close()
    resident = session.resident
    return results, {"corner": corner.name, "seconds": clock.monotonic() - begun, "peak_kb": peak,
                     "runs": sum(r["runs"] for r in results.values()),
                     "first_kb": resident[0] if resident else 0, "last_kb": resident[-1] if resident else 0}


def check_inputs(name, corner_names, root):
    """The cells, their netlists and the corners, or a usage error that names what is missing; writes nothing."""
    rivals = library.resolve(name, root)
    family = library.family_of(name, root)
    if family is None:
        raise UsageError(f"{name}: neither a family of the sweep ({', '.join(library.FAMILIES)}) nor one of its variants")
    missing = library.not_drawn(name, root)
    if not rivals:
        raise UsageError(f"{name}: no rival of the {family} family is drawn")
    chosen = chosen_corners(corner_names, root)
    for corner in chosen:
        swept = locked.swept_corner(corner.name, root)
        if swept != corner.name:
            raise UsageError(f"{corner.name} shares the models and temperature of {swept}, whose sweep serves it (the "
                             f"sweep runs its own supplies); sweep {swept}")
    duts = []
    for cell in rivals:
        netlist = Path(root) / BUILD / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise UsageError(f"{netlist}: extracted netlist not found; signoff extract signoff/hvlib.toml {cell} "
                             f"writes it (make extract makes every cell's)")
        dut = read_dut(cell, netlist, root)
        dut.sources = sources_of(cell, netlist, root)
        duts.append(dut)
    return duts, chosen, missing


def sources_of(cell, netlist, root):
    """Digests of the build record of CELL's views and of the netlist that the sweep runs on."""
    record = Path(root) / BUILD / "gds" / f"{cell}.sources.json"
    if not record.is_file():
        raise UsageError(f"{record}: no build record of {cell}; make gen writes it")
    return {"record_sha256": gen.digest(record), "netlist_sha256": gen.digest(netlist)}


def sweep(name, corner_names, supplies, load_pf, repeat=False, root=".", log=print):
    """Every corner in its own session, all at once; with REPEAT, every corner again in fresh sessions of their
    own, at the same time as the first round's."""
    root = Path(root)
    duts, chosen, missing = check_inputs(name, corner_names, root)
    family = library.family_of(name, root)
    count = 2 if repeat else 1
    tasks = [(round_index, corner) for round_index in range(count) for corner in chosen]

    def one(task):
        round_index, corner = task
        folder = root / BUILD / "sweep" / "run" / family / f"round{round_index + 1}" / corner.name
        return run_corner(duts, corner, supplies, load_pf, folder, log, locked.own_supplies(corner.name, root))

    with ThreadPoolExecutor(len(tasks)) as pool:
        done = list(pool.map(one, tasks))
    rounds = []
    for round_index in range(count):
        found = [(corner, got) for (k, corner), got in zip(tasks, done) if k == round_index]
        rounds.append({corner.name: result for corner, (result, _) in found})
        rounds[-1]["_sessions"] = [session for _, (_, session) in found]
    return duts, chosen, missing, rounds


# ONE POINT, AS A SIGN-OFF BENCH OR A QUICK LOOK
def point(cell_name, corner, vdd, load_pf, root=".", log=print):
    """The delay point of every input under each of its assignments at VDD and LOAD, with Q2's state and the HBTs'
    peaks, as figures; each figure is the worst over every run."""
    environ = os.environ
    if environ.get("SIGNOFF_NETLIST"):
        netlist, models = Path(environ["SIGNOFF_NETLIST"]), f".include {environ['SIGNOFF_HEADER']}\n.option {OPTIONS}"
        folder = Path(environ.get("SIGNOFF_DIR", ".")) / "nabix"
        label = f"{cell_name} {environ.get('SIGNOFF_CORNER', 'signoff')}"
    else:
        netlist = Path(root) / BUILD / "extracted" / f"{cell_name}.spice"
        if not netlist.is_file():
            raise UsageError(f"{netlist}: extracted netlist not found; signoff extract signoff/hvlib.toml {cell_name} "
                             "writes it")
        models = models_of(corner)
        folder = Path(root) / BUILD / "sweep" / "point" / corner.name
        shutil.rmtree(folder, ignore_errors=True)
        label = f"{cell_name} {corner.name}"
    dut = read_dut(cell_name, netlist, root)
    with Session(folder) as session:
        bench = Bench(session, dut, models, log, label)
        rows = [bench.delay_point(pin, vdd, load_pf, side) for pin in dut.inputs for side in sides(dut, pin)]
        session.close()
    worst = slowest(rows)
    log(f"{label}: slowest {worst['pin']} with {worst['side']} of {len(rows)} runs")
    return figures_of(dut, rows)


def figures_of(dut, rows):
    worst = slowest(rows)
    figures = {"tplh_ps": worst["tplh_ps"], "tphl_ps": worst["tphl_ps"], "tpd_ps": worst["tpd_ps"],
               "no_transition": sum(r["tplh_ps"] is None or r["tphl_ps"] is None for r in rows),
               "own_low_mv": max(r["own_low"] for r in rows) * 1e3, "own_high_mv": min(r["own_high"] for r in rows) * 1e3}
    if q2_of(dut):
        crossed = [r for r in rows if r["q2_crossed"]]
        figures["q2_no_fall"] = len(rows) - len(crossed)
        if crossed:
            figures["q2_saturated"] = int(any(r["q2_saturated"] for r in crossed))
            figures["q2_nb2_mv"] = max(r["q2_nb2_v"] for r in crossed) * 1e3
            figures["q2_y_mv"] = max(r["q2_y_v"] for r in crossed) * 1e3
    for hbt in dut.hbts:
        for figure in HBT_FIGURES:
            value = max(r["hbt"][hbt.name][figure] for r in rows)
            figures[f"{hbt.name.lower()}_{figure}_{'ma' if figure == 'ic' else 'v'}"] = value * (1e3 if figure == "ic" else 1)
    figures["past_ratings"] = sum(len(r["over"]) for r in rows)
    return figures
