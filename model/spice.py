"""Writing, running and reading the ngspice decks of the model's block benches."""
import math
import os
import re
import subprocess

import numpy as np

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice keeps going after most of these, so the log is searched for them
FAILURE_MARKS = ("error", "failed", "no such vector", "singular matrix", "timestep too small")


class SimulationError(Exception):
    pass


class Corner:
    def __init__(self, name, vdd, temp, header, netlist, folder):
        self.name = name
        self.vdd = vdd
        self.temp = temp
        self.header = header
        self.netlist = netlist
        self.folder = folder

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(environ[name]):
                raise SimulationError(f"{name} names no file: {environ[name]}")
        return cls(environ["SIGNOFF_CORNER"], parse_number(environ["SIGNOFF_VDD"]),
                   parse_number(environ["SIGNOFF_TEMP"]), os.path.abspath(environ["SIGNOFF_HEADER"]),
                   os.path.abspath(environ["SIGNOFF_NETLIST"]), os.path.abspath(environ["SIGNOFF_DIR"]))


def parse_number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SimulationError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"not a finite number: {text!r}")
    return value


def parse_figures(text, names):
    """Values printed as 'name = number' for each of names; the last print of a name counts."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no value printed for " + ", ".join(missing))
    return {name: parse_number(found[name]) for name in names}


def check_log(text):
    for number, line in enumerate(text.splitlines(), start=1):
        lowered = line.lower()
        if any(mark in lowered for mark in FAILURE_MARKS):
            raise SimulationError(f"log line {number}: {line.strip()}")


def read_table(path, vectors, complex_values=True):
    """A wrdata file written with wr_singlescale and wr_vecnames, as arrays by vector name."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: fewer than two rows")
    width = 2 if complex_values else 1
    expected = ["frequency"] + [name for name in vectors for _ in range(width)]
    if [name.lower() for name in lines[0]] != [name.lower() for name in expected]:
        raise SimulationError(f"{path}: columns {lines[0]}, expected {expected}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise SimulationError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    table = {"frequency": data[:, 0]}
    for index, name in enumerate(vectors):
        column = 1 + index * width
        if complex_values:
            table[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            table[name] = data[:, column]
    return table


def deck_text(title, corner, body, control):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}", body.strip(), "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             control.strip(), ".endc", ".end", ""]
    return "\n".join(lines)


def run(name, text, folder, timeout=600):
    """Runs one deck in folder and returns its log; any ngspice failure raises."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    try:
        check_log(output)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error} (in {log})") from None
    return output


def node_voltages(path):
    """{'v(node)': volts} of the node voltages at the first point of an ascii raw file, the
    devices' inner nodes and the body nodes left out."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    name = os.path.basename(path)
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        start = lines.index("Variables:") + 1
        values_at = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError):
        raise SimulationError(f"{name}: not an ascii raw file") from None
    fields = [lines[start + index].split() for index in range(count)]
    numbers = " ".join(lines[values_at + 1:]).split()
    values = [float(value) for value in numbers[1:1 + count]]
    if len(values) != count:
        raise SimulationError(f"{name}: {len(values)} values for {count} variables")
    nodes = {}
    for (_, vector, kind), value in zip(fields, values):
        if kind == "voltage" and vector.startswith("v(") and not vector.startswith("v(m.") \
                and "body)" not in vector:
            nodes[vector] = value
    if not nodes:
        raise SimulationError(f"{name}: no node voltages")
    return nodes
