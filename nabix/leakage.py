"""Levels of the output, and leakage per input state, from operating points or from held states."""
import math
import re
import tomllib
from pathlib import Path

from . import NabixError, Unsettled, text_of
from .decks import HOLD_LEAD_US, HOLD_US, hold_deck, hold_points, leakage_deck, tie_deck
from .grid import SETTLED
from .ngspice import UNSOLVED, read_results, run_deck

CONFIG = Path("signoff") / "hvlib.toml"

# A TIE HAS NO CHANNEL WITH A VOLTAGE ACROSS IT: ITS OPERATING POINT DRAWS ONLY THE SOLVER'S RESIDUE
TIE_FLOOR_A = 1e-15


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


def settled(value, rail, corner):
    return abs(value - rail) <= SETTLED * corner.vdd * 2


def leakage(cell, corner, netlist, folder, log, levels=None, reruns=None, hold=False):
    """Leakage power of each input state, and the states taken from a hold because their solve missed; a session
    that ran again is added to the list RERUNS. With HOLD the states are held even when every solve lands, so that
    an output that rings is found; the solves' values stand then."""
    states = cell.states()
    bits = [cell.value(state) for state in states]

    def run(text, name):
        lines = run_deck(text, folder, name, log=log)
        if reruns is not None:
            reruns.extend(line for line in lines if line.startswith("nabix retried "))
        return lines

    try:
        leaks = read_results(run(leakage_deck(cell, corner, netlist, states, levels), "leakage"),
                             "state", len(states), folder / "leakage.sp")
        missed = [k for k, bit in enumerate(bits) if not at_level(leaks[k]["y"], bit, corner, levels)]
    except NabixError as err:
        # FC-EPD NOR4's latch at typ: the solve of some states finds no operating point at all
        if not UNSOLVED.search(str(err)):
            raise
        log(f"{cell.name} {corner.name}: an operating point has no solution ({err}), so the leakage of every "
            "state comes from a 2 us hold")
        leaks, missed = None, list(range(len(states)))
    if missed or hold:
        # FC-EPD's latch: the solve of state 111 at slow lands on its balance point even from Y at 0 V
        try:
            lines = run(hold_deck(cell, corner, netlist, states), "held")
        except NabixError as err:
            raise unsettled(cell, corner, folder, states) or err from None
        held = read_results(lines, "state", len(states), folder / "held.sp")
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


def unsettled(cell, corner, folder, states):
    """The finding of a hold that stopped at its count of time points, read from its log, or None."""
    log = folder / "held.log"
    found = re.search(r"^nabix ended points=(\S+) time=(\S+)", log.read_text() if log.is_file() else "", re.M)
    if not found:
        return None
    stop = HOLD_LEAD_US + len(states) * HOLD_US
    try:
        points, reached = int(float(found.group(1))), float(found.group(2)) * 1e6
    except ValueError:
        return None
    if points < hold_points(states) or reached >= stop * (1 - 1e-9):
        return None
    state = states[min(len(states) - 1, max(0, int((reached - HOLD_LEAD_US) // HOLD_US)))]
    return Unsettled(f"{cell.name} at {corner.name}: {cell.output} does not settle in state {state}: the hold took "
                     f"its {points} time points by {reached:.4g} us of {stop:g} us ({log})")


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
