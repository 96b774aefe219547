import os
import re
import subprocess
from pathlib import Path

import numpy

from . import NabixError
from .ngspice import ERROR as DECK_ERROR, spiceinit

DONE = "nabix-done"
# the errors of a batch deck, and those that interactive commands (write, save) print
ERROR = re.compile(DECK_ERROR.pattern + r"|\berror (during|on|in)\b|not available or has zero length|"
                   r"no writable vector|can't find", re.I)


class Session:
    """One ngspice process in pipe mode, single-threaded in its own folder, driven a command block at a time."""

    def __init__(self, folder, name="session"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.log = (self.folder / f"{name}.log").open("w")
        self.blocks = 0
        self.resident = []              # kB after each block that ran an analysis
        self.peak_kb = 0
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        except FileNotFoundError:
            raise NabixError("ngspice is not on PATH") from None

    def run(self, lines, what):
        """Send LINES and wait for them to finish; any error line fails naming WHAT and the log."""
        self.blocks += 1
        marker = f"{DONE} {self.blocks}"
        self.log.write(f"* {what}\n")
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise NabixError(f"{what}: ngspice has stopped; see {self.log.name}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            self.log.flush()
            raise NabixError(f"{what}: ngspice ended before the run finished; see {self.log.name}")
        self.log.flush()
        bad = [line.strip() for line in output if ERROR.search(line)]
        if bad:
            raise NabixError(f"{what}: ngspice failed ({bad[0][:160]}); see {self.log.name}")
        return output

    def status_kb(self, key):
        status = Path(f"/proc/{self.process.pid}/status")
        try:
            found = [int(line.split()[1]) for line in status.read_text().splitlines() if line.startswith(f"{key}:")]
        except OSError as err:
            raise NabixError(f"cannot read the memory of ngspice ({err.strerror})") from None
        if not found:
            raise NabixError(f"{status} has no {key} line")
        return found[0]

    def sample_memory(self):
        self.resident.append(self.status_kb("VmRSS"))
        self.peak_kb = max(self.peak_kb, self.status_kb("VmHWM"))

    def transient(self, setup, stop_ns, step_ns, vectors, what, uic=False):
        """One transient after SETUP (alterparam lines); returns {vector: array} with 'time', then frees the plot."""
        raw = self.folder / "point.raw"
        raw.unlink(missing_ok=True)
        start = " uic" if uic else ""
        lines = list(setup) + ["reset", f"save {' '.join(vectors)}", f"tran 1p {stop_ns:.6g}n 0 {step_ns:.6g}n{start}",
                               f"write {raw.name} {' '.join(vectors)}", "destroy all"]
        self.run(lines, what)
        self.sample_memory()
        return read_raw(raw, what)

    def close(self):
        """Quit ngspice and return its peak resident memory in kB."""
        # The peak is read before quitting, because the rusage of a child counts the parent's memory
        # from before the exec as well.
        if self.process.poll() is None:
            self.peak_kb = max(self.peak_kb, self.status_kb("VmHWM"))
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
        self.process.wait()
        self.log.close()
        if not self.peak_kb:
            raise NabixError(f"ngspice ended before its memory was read; see {self.log.name}")
        return self.peak_kb

    def __enter__(self):
        return self

    def __exit__(self, kind, *_):
        if self.process.returncode is None:
            try:
                self.close()
            except NabixError:
                # the error that left the block is the one to report
                if kind is None:
                    raise


def read_raw(path, what):
    """Vectors of an ngspice binary raw file, keyed by name in lower case."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise NabixError(f"{what}: ngspice wrote no {path}") from None
    head, sep, body = data.partition(b"Binary:\n")
    if not sep:
        raise NabixError(f"{what}: {path} is not a binary raw file")
    names, count, points = [], None, None
    lines = head.decode("latin-1").splitlines()
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Flags" and "complex" in value:
            raise NabixError(f"{what}: {path} holds complex data")
        elif key == "Variables":
            names = [entry.split()[1].lower() for entry in lines[index + 1:index + 1 + count]]
    if not names or points is None or len(names) != count:
        raise NabixError(f"{what}: {path} has a garbled header")
    values = numpy.frombuffer(body, dtype="<f8")
    if values.size != points * count:
        raise NabixError(f"{what}: {path} holds {values.size} values, not {points} x {count}")
    table = values.reshape(points, count)
    # ngspice names a device's current vector i(@...) in the file
    names = [n[2:-1] if n.startswith("i(@") and n.endswith(")") else n for n in names]
    return {name: table[:, k].copy() for k, name in enumerate(names)}
