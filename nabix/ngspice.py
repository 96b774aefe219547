"""Running ngspice in batch and reading the result lines that a deck echoes."""
import math
import os
import re
import subprocess

from . import NabixError
from .techfile import pdk_root

ERROR = re.compile(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such (command|variable)|unable to (open|find)", re.I | re.M)
UNSOLVED = re.compile(r"Transient op failed|operating point could not be simulated")


def spiceinit():
    """Start-up lines for ngspice: one thread, and the kit's compiled device models."""
    folder = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise NabixError(f"{folder}: no compiled device models (*.osdi)")
    return "\n".join(["set num_threads=1"] + [f"osdi {path}" for path in models]) + "\n"


# The npn13G2 model can stop a run on a timestep too small at 3.0 V and above (Q1 in an FC-EPD gate's fall, at the
# kit's default chgtol), so such a session runs once more with a tighter charge tolerance. Runs that pass stay as
# they are: the tighter tolerance costs about 40% more time.
RETRY_OPTION = "chgtol=1e-15"
STOPPED = re.compile(r"timestep too small", re.I)


def run_deck(text, folder, name, progress=None, log=None, partial=False):
    """One ngspice session in FOLDER; returns the nabix lines of its output, or fails naming the deck. A session that
    stops on a timestep too small runs once more with RETRY_OPTION, said through LOG; with PARTIAL it returns its
    lines instead, ending in 'nabix stopped NAME', so that the caller runs again only the transients that stopped."""
    try:
        return run_once(text, folder, name, progress)
    except NabixError as err:
        # an operating point that is not found stays a failure: its callers hold the states instead
        if not STOPPED.search(str(err)) or UNSOLVED.search(str(err)):
            raise
        first = err
    if partial:
        log_text = (folder / f"{name}.log").read_text()
        return [line.strip() for line in log_text.splitlines() if line.startswith("nabix ")] + [f"nabix stopped {name}"]
    retried = with_option(text, RETRY_OPTION)
    if retried is None:
        raise first
    (folder / f"{name}.log").rename(folder / f"{name}.stopped.log")
    if log:
        log(f"{folder / name}.sp stopped on a timestep too small, so it runs again with {RETRY_OPTION} "
            f"(the first run's log is {name}.stopped.log)")
    return run_once(retried, folder, name, progress) + [f"nabix retried {name} {RETRY_OPTION}"]


def with_option(text, option):
    """TEXT with OPTION added to its first .option line, or None for a deck without one."""
    lines = text.split("\n")
    for k, line in enumerate(lines):
        if line.lower().startswith(".option"):
            lines[k] = f"{line} {option}"
            return "\n".join(lines)
    return None


def run_once(text, folder, name, progress=None):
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
