"""ngspice batch and pipe-mode runs and their failure checks, shared by the command benches."""
import itertools
import os
import re
import subprocess

import numpy as np


class SpiceError(RuntimeError):
    pass


# Whole-circuit decks print "Dynamic gmin stepping failed", "source stepping failed" and
# "Transient op started" on a good run, because the transient op takes over. None of those
# lines is an error. Only an aborted analysis or an error line is.
PROBLEMS = [
    ("singular matrix", r"singular matrix"),
    ("time step too small", r"timestep too small"),
    ("failed measurement", r"^\s*\.?meas(?:ure)?\s.*\bfailed!|^\s*error: measure\b"),
    ("operating point that did not converge",
     r"^\s*op simulation\(s\) aborted|operating point could not be simulated|^\s*DC solution failed"),
    ("aborted analysis", r"simulation\(s\) aborted|simulation interrupted due to error|no simulations run"),
    ("missing vector", r"vector \S+ is not available|no such vector|no such variable"),
    ("unknown command", r"no such command"),
    ("syntax error", r"syntax error|closing \S+ not found"),
    ("dropped netlist line", r"is not a valid .* line, ignored|can't find model|unrecognized parameter"),
    ("netlist error",
     r"^\s*undefined parameter|cannot compute substitute|^\s*too (?:few|many) parameters for subcircuit"),
    ("fatal error", r"fatal error"),
    ("error line", r"^\s*error\b(?!\s*=)"),
]
PATTERNS = [(kind, re.compile(pattern, re.I | re.M)) for kind, pattern in PROBLEMS]

# ngspice echoes the deck's title on these lines, and the title's words are the deck's own
TITLE = re.compile(r"^(?:Circuit: |Reset re-loads circuit ).*$", re.M)


def problems(output):
    """(kind, first line) of every kind of error in ngspice's output."""
    output = TITLE.sub("", output)
    found = []
    for kind, pattern in PATTERNS:
        match = pattern.search(output)
        if match:
            start = output.rfind("\n", 0, match.start()) + 1
            end = output.find("\n", match.end())
            found.append((kind, output[start:end if end >= 0 else None].strip()))
    return found


def check(output, name):
    found = problems(output)
    if found:
        listed = "; ".join(f"{kind} ({line})" for kind, line in found)
        raise SpiceError(f"{name}: ngspice reported {listed}")


def run(deck, log=None, data=(), cwd=None):
    deck = os.path.abspath(deck)
    name = os.path.splitext(os.path.basename(deck))[0]
    folder = os.path.abspath(cwd) if cwd else os.path.dirname(deck)
    log = log or os.path.splitext(deck)[0] + ".log"
    tables = [os.path.join(folder, path) for path in data]

    # A table left by an earlier run would pass the check below, so it goes first.
    for path in tables:
        if os.path.exists(path):
            os.remove(path)

    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise SpiceError(f"{name}: ngspice did not start: {error}") from None
    output = result.stdout
    with open(log, "w") as handle:
        handle.write(output)

    try:
        check(output, name)
    except SpiceError as error:
        raise SpiceError(f"{error}; see {log}") from None
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    for path in tables:
        if not os.path.exists(path):
            raise SpiceError(f"{name}: ngspice wrote no {path}; see {log}")
        if os.path.getsize(path) == 0:
            raise SpiceError(f"{name}: {path} is empty; see {log}")
    return output


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_table(path):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].split():
        raise SpiceError(f"{path} is empty")

    names = lines[0].split()
    if all(number(word) is not None for word in names):
        raise SpiceError(f"{path} has no header line of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise SpiceError(f"{path} names a column twice; wrdata writes a complex vector as two columns")

    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise SpiceError(f"{path}, line {index}: {len(fields)} columns under a header of {len(names)}")
        values = [number(field) for field in fields]
        if None in values:
            raise SpiceError(f"{path}, line {index}: {line.strip()!r} is not a row of numbers")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path} has a header and no rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path} holds a NaN or an infinity")
    return {key: table[:, column] for column, key in enumerate(names)}


class Session:
    """ngspice in pipe mode: one transient, paused and resumed between readings."""

    def __init__(self, deck, log):
        self.name = os.path.splitext(os.path.basename(deck))[0]
        self.log_path = log
        self.log = open(log, "w")
        self.markers = itertools.count()
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=os.path.dirname(os.path.abspath(deck)),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("echo loaded")

    def command(self, *lines):
        """Send the lines and return what ngspice printed for them, after the error check."""
        marker = f"@@done {next(self.markers)}"
        try:
            for line in lines + (f"echo {marker}",):
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice left {self.name} early; see {self.log_path}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            # ngspice repeats each command after its prompt, so only the bare marker ends the reply
            if line.strip() == marker:
                self.log.flush()
                text = "".join(output)
                check(text, self.name)
                return text
            output.append(line)
        self.log.flush()
        raise SpiceError(f"ngspice ended in {self.name} (exit {self.process.wait()}); see {self.log_path}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()
