"""ngspice runs for the command benches: batch decks and pipe-mode sessions."""

import os
import re
import subprocess
from pathlib import Path

LINE_LIMIT = 200000
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


# magic writes large areas and perimeters with a scale suffix (ps=3.45782k)
SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """Value of a SPICE number with an optional scale suffix; ValueError if it is none or not finite."""
    lowered = text.lower()
    scale = 1.0
    for suffix, factor in SCALES.items():
        if lowered.endswith(suffix):
            lowered = lowered[:-len(suffix)]
            scale = factor
            break
    value = float(lowered) * scale
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"{text} is not finite")
    return value


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR")}
    except KeyError as missing:
        raise SpiceError(f"{missing} is not set; run this bench through signoff")


def figures_in(log):
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{log}: unreadable figure line {line!r}")
    return figures


def run_deck(name, text, directory):
    """Batch run of one deck in directory; returns the path of its log."""
    directory = Path(directory)
    path = directory / f"{name}.sp"
    path.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SpiceError(f"{log}: ngspice exited with {status}")
    return log


def simulate(name, text, directory):
    """Batch run of one deck; returns the 'name = number' figures of its log, the last of each name."""
    return figures_in(run_deck(name, text, directory))


def need(figures, name, source):
    if name not in figures:
        raise SpiceError(f"{source}: no {name}")
    return figures[name]


class Session:
    """One ngspice process in pipe mode, so the models load once for a whole search."""

    def __init__(self, deck, folder):
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marker = 0
        self.transcript = []
        self.run("set num_threads=1")

    def run(self, *commands):
        self.marker += 1
        tag = f"@@done{self.marker}"
        for command in commands + (f"echo {tag}",):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for _ in range(LINE_LIMIT):
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError("ngspice stopped: " + " | ".join(lines[-5:]))
            line = line.strip()
            self.transcript.append(line)
            if line.endswith(tag):
                break
            lines.append(line)
            if line.startswith("Error") or "simulation(s) aborted" in line:
                raise SpiceError(f"ngspice: {line}")
        else:
            raise SpiceError("ngspice gave no end marker")
        return lines

    def value(self, expression, *commands):
        lines = self.run(*commands, f"print {expression}")
        for line in lines:
            name, _, number = line.partition(" = ")
            if name.strip() == expression and number:
                return float(number.split()[0])
        raise SpiceError(f"no value for {expression}")

    def close(self, log=None):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        self.process.communicate()
        if log is not None:
            Path(log).write_text("\n".join(self.transcript) + "\n")
