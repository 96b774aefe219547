"""The ngspice decks of characterisation: the cell in its bench, the points of its tables, its held states."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import NabixError, text_of
from .grid import DELAY_AT, SETTLED, SLEW_HIGH, SLEW_LOW, TYPICAL_SLEW
from .techfile import pdk_root

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "hvlib.toml"


def shared_options(config=CONFIG):
    """The solver options of the configuration's [spice] table, which sign-off adds to each of its runs."""
    try:
        options = tomllib.loads(text_of(Path(config)))["spice"]["options"]
    except tomllib.TOMLDecodeError as err:
        raise NabixError(f"{config}: {err}") from None
    except (KeyError, TypeError):
        raise NabixError(f"{config}: no [spice] options, which nabix runs with as sign-off does") from None
    if not isinstance(options, str) or not options.strip():
        raise NabixError(f"{config}: [spice] options is {options!r}, not a list of options")
    return options.strip()


# TRANSIENT SETTINGS
LEAD_NS = 2.0                  # inputs hold still before the first edge
MAX_STEP_NS = 0.2
OPTIONS = f"method=gear reltol=1e-4 {shared_options()}"

INTEGRATOR_F = 1e-12           # a charge integrator's capacitor: 1 V is 1 pC

# CELLS WITH A STATED SWING: ONE POINT PER ARC, FOR PIN CAPACITANCE ONLY
SWING_LOAD = 0.2               # pF
SWING_WINDOW_NS = 20.0         # each edge, far longer than Y needs to pass its levels

# HELD STATES (THE SWEEP'S STATIC CURRENT, A LEAKAGE STATE THAT A SOLVE MISSES): POWER-UP, A LEAD, 2 US EACH
POWER_UP_NS = 100.0
HOLD_LEAD_US = 1.0
HOLD_US = 2.0
HOLD_AVERAGE_NS = 100.0
HOLD_STEP_NS = 10.0
HOLD_POINTS = 1000             # time points a held state may take (a settling one takes under 300)


@dataclass(frozen=True)
class Settings:
    """How the table points of a cell are run: the solver's options and largest step, and the windows.

    windows "cell": one window for every point, 1.5 times the slowest settling of any arc at the largest slew and
    load (one estimate point an arc, windows of ESTIMATE_NS) plus 1 ns. windows "load": each arc's own window at each
    load, from two estimate points an arc at the largest slew (the smallest and the largest load), interpolated
    in the load; the estimate points stand as those two table entries, and an estimate that has not settled
    within its window is run again with windows of RETRY_NS, in either mode. With REUSE, the estimate points of "cell" windows
    stand as table entries too. With ALTER, each point alters the sources and the load in place instead of
    setting parameters and parsing the circuit again. charge "integ": the supply's and the input's charge are
    integrals of their currents over the points that ngspice stored (meas integ); "node": they are integrated on
    nodes of the circuit, under the solver's own error control."""
    options: str = OPTIONS
    max_step_ns: float = MAX_STEP_NS
    windows: str = "cell"
    estimate_ns: float = 400.0
    retry_ns: float = 400.0
    reuse: bool = False
    alter: bool = False
    charge: str = "integ"


MODELS = [("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"), ("cornerRES.lib", "res_{res}"),
          ("cornerCAP.lib", "cap_{cap}"), ("cornerHBT.lib", "hbt_{hbt}"), ("cornerDIO.lib", "dio_{process}")]


def header(corner, options=OPTIONS):
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / name} {section.format(**vars(corner))}" for name, section in MODELS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f".option {options}"]
    return "\n".join(lines) + "\n"


# DECKS
def circuit(cell, corner, netlist, charges=False):
    """The cell in its testbench: an ideal supply, a straight ramp on each input, a load on the output. With
    CHARGES, the supply's charge and each input's are integrated on nodes of their own, which ngspice solves with
    the circuit, each from 0 V at the operating point."""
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
    if charges:
        sources = [("vdd", "-i(vvdd)")] + [(pin.lower(), f"i(v{pin.lower()})") for pin in cell.inputs]
        for name, current in sources:
            lines += [f"bnabix_q{name} 0 nabix_q{name} i={current}", f"cnabix_q{name} nabix_q{name} 0 {INTEGRATOR_F:g}"]
        lines.append(".ic " + " ".join(f"v(nabix_q{name})=0" for name, _ in sources))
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


def stimulus_lines(corner, point, max_step_ns=MAX_STEP_NS, alter=False):
    """Parameters and the transient of one point: the pin rises, then falls, under its side state. With ALTER the
    sources and the load are altered in place, and the circuit is not parsed again."""
    vdd = corner.vdd
    pin = point.pin.lower()
    t1, t2, end = timeline(point)
    tran = f"tran 1p {end:.6g}n 0 {max_step_ns:g}n"
    if alter:
        ramp, start, fall = (float(f"{value:.6g}") * 1e-9 for value in (ramp_ns(point.slew), t1, t2))
        levels = {pin: (0.0, vdd), **{side.lower(): (level * vdd, level * vdd) for side, level in point.side.items()}}
        lines = []
        for name, (low, high) in levels.items():
            corners = zip((0.0, start, start + ramp, fall, fall + ramp), (low, low, high, high, low))
            lines.append(f"alter @v{name}[pwl] = [ " + " ".join(f"{t:.12g} {v:g}" for t, v in corners) + " ]")
        return lines + [f"alter cl = {float(f'{point.load:.6g}') * 1e-12:.12g}", tran]
    lines = [f"alterparam ramp={ramp_ns(point.slew):.6g}n", f"alterparam cl={point.load:.6g}p",
             f"alterparam t1={t1:.6g}n", f"alterparam t2={t2:.6g}n", f"alterparam {pin}0=0",
             f"alterparam {pin}1={vdd:g}"]
    for side, level in point.side.items():
        lines += [f"alterparam {side.lower()}0={level * vdd:g}", f"alterparam {side.lower()}1={level * vdd:g}"]
    return lines + ["reset", tran]


def point_lines(cell, corner, point, index, max_step_ns=MAX_STEP_NS, alter=False, charges=False):
    """Control lines of one transient: the pin rises then falls, and both output edges are measured."""
    vdd = corner.vdd
    pin, out = point.pin.lower(), cell.output.lower()
    t1, t2, end = timeline(point)
    first = "rise" if point.sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    lines = stimulus_lines(corner, point, max_step_ns, alter)

    # each crossing is searched from its own input edge on, so that a glitch of the other edge is never taken
    def crossing(name, share, edge, start):
        lines.append(f"meas tran {name} when v({out})={share * vdd:.6g} td={start:.6g}n {edge}=1")

    for label, edge, start, stop, trig in (("a", first, t1, t2, "rise"), ("b", second, t2, end, "fall")):
        lines.append(f"meas tran d{label} trig v({pin}) val={DELAY_AT * vdd:.6g} td={start:.6g}n {trig}=1 "
                     f"targ v({out}) val={DELAY_AT * vdd:.6g} td={start:.6g}n {edge}=1")
        crossing(f"lo{label}", SLEW_LOW, edge, start)
        crossing(f"hi{label}", SLEW_HIGH, edge, start)
        if charges:
            # the integrators' rise over the window; the sign of each is that of the current's integral
            at = min(stop, end - 0.001)
            for name, node, sign in (("q", "vdd", -1), ("c", pin, 1)):
                lines += [f"meas tran {name}{label}0 find v(nabix_q{node}) at={start:.6g}n",
                          f"meas tran {name}{label}1 find v(nabix_q{node}) at={at:.6g}n",
                          f"let {name}{label} = {sign * INTEGRATOR_F:g} * ({name}{label}1 - {name}{label}0)"]
        else:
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


def hold_points(states):
    return HOLD_POINTS * (len(states) + 1)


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
    # an output that rings through its holds would take hours, so the run stops at a count of time points
    lines += [".control", "set noaskquit", f"save i(vvdd) v({out})", f"stop after {hold_points(states)}",
              f"tran 1n {stop:g}u 0 {HOLD_STEP_NS:g}n uic", "let nabix_n = length(time)",
              "let nabix_end = time[nabix_n - 1]", 'echo "nabix ended points=$&nabix_n time=$&nabix_end"']
    for k in range(len(states)):
        end = HOLD_LEAD_US + (k + 1) * HOLD_US
        lines += [f"meas tran i{k} avg i(vvdd) from={end - HOLD_AVERAGE_NS * 1e-3:g}u to={end:g}u",
                  f"meas tran y{k} find v({out}) at={end:g}u", f'echo "nabix state {k} i=$&i{k} y=$&y{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(cell, corner, netlist, control, options=OPTIONS, charges=False):
    saved = [f"v({p.lower()})" for p in cell.inputs + [cell.output]]
    saved += ["i(vvdd)"] + [f"i(v{p.lower()})" for p in cell.inputs]
    if charges:
        saved += ["v(nabix_qvdd)"] + [f"v(nabix_q{p.lower()})" for p in cell.inputs]
    return (f"* nabix lib: {cell.name} at {corner.name}\n{header(corner, options)}"
            f"{circuit(cell, corner, netlist, charges)}"
            f".control\nset noaskquit\nsave {' '.join(saved)}\n" + "\n".join(control) + "\n.endc\n.end\n")


def edges(point):
    """Output direction of the first (input rising) and second (input falling) edge of a point."""
    return ("rise", "fall") if point.sense == "positive_unate" else ("fall", "rise")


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
