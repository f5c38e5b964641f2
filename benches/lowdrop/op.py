#!/usr/bin/env python3
"""op: the operating-point deck benches/lowdrop/op.sp on the netlist that signoff hands over.

Extraction renames the drawn cells' devices, and splits each finger into a device of its own, so
every device that op.sp names by its schematic instance is looked up in the simulated netlist by
its model, its gate net and its drain and source nets. Any finger of a device has the device's
VDS and VDSAT.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from model import spice  # noqa: E402

DECK = os.path.join(ROOT, "benches", "lowdrop", "op.sp")
TOP = os.path.join(ROOT, "cells", "lowdrop_top.spice")
REFERENCE = re.compile(r"@m\.xchip\.xtop\.(\w+)\.(\w+)\.m(sky130_fd_pr__\w+)\[")
FIGURES = ["vout_v", "vg_v", "vp_v", "pass_gm_ms", "pass_gds_ms", "pass_vds_over_vdsat", "sat_least_mv"]


class BenchError(Exception):
    pass


def subcircuits(text):
    """{name: [instance lines]} of the .subckt blocks in a netlist, continuation lines joined."""
    blocks = {}
    current = None
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1:
            current = fields[1].lower()
            blocks[current] = []
        elif word.startswith(".ends"):
            current = None
        elif current is not None and word.startswith("x"):
            blocks[current].append(fields)
    return blocks


def terminals(fields):
    """(name, drain, gate, source, model) of a MOS instance line, or None."""
    model = next((field for field in fields[1:] if "fet" in field.lower() and "=" not in field), None)
    if model is None or fields.index(model) < 5:
        return None
    drain, gate, source = (net.lower() for net in fields[1:4])
    return fields[0].lower(), drain, gate, source, model.lower()


def instance_cells(top_text):
    """{instance: cell} of the top level's subcircuit instances."""
    cells = {}
    for fields in subcircuits(top_text).get("lowdrop_top", []):
        cells[fields[0].lower()] = fields[-1].lower()
    return cells


def find_device(schematic, simulated, cell, device, model):
    """The simulated device of cell that stands for the schematic's device."""
    wanted = next((terminals(fields) for fields in schematic.get(cell, [])
                   if fields[0].lower() == device), None)
    if wanted is None or wanted[4] != model:
        raise BenchError(f"{cell} has no {model} named {device} in its schematic")
    _, drain, gate, source, _ = wanted
    for fields in simulated.get(cell, []):
        found = terminals(fields)
        if found and found[4] == model and found[2] == gate and {found[1], found[3]} == {drain, source}:
            return found[0]
    raise BenchError(f"{cell}: no {model} with gate {gate} between {drain} and {source} in the "
                     "simulated netlist")


def rewrite(deck, schematic, simulated, cells):
    """op.sp with each device reference moved onto the simulated netlist's device."""
    def replace(match):
        instance, device, model = match.groups()
        cell = cells.get(instance.lower())
        if cell is None:
            raise BenchError(f"lowdrop_top has no instance {instance}")
        name = find_device(schematic, simulated, cell, device.lower(), model.lower())
        return f"@m.xchip.xtop.{instance}.{name}.m{model}["
    return REFERENCE.sub(replace, deck)


def run(folder, text):
    """The deck's ngspice log. A failed gmin stepping that a later stepping completed is how the
    point was reached on ss_cold; any other failure mark fails the bench."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "op.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "op.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}, see {folder}/op.log")
    lines = log.splitlines()
    for number, line in enumerate(lines):
        lowered = line.lower()
        if not any(mark in lowered for mark in spice.FAILURE_MARKS):
            continue
        if re.fullmatch(r"warning: (dynamic )?gmin stepping failed", lowered.strip()) and \
                any("stepping completed" in later.lower() for later in lines[number + 1:]):
            continue
        raise BenchError(f"log line {number + 1}: {line.strip()} (in {folder}/op.log)")
    return log


def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    with open(netlist) as handle:
        simulated = subcircuits(handle.read())
    cells = instance_cells(open(TOP).read())
    schematic = {}
    for cell in set(cells.values()):
        path = os.path.join(ROOT, "cells", f"{cell}.spice")
        if os.path.exists(path):
            schematic.update(subcircuits(open(path).read()))
    body = rewrite(open(DECK).read(), schematic, simulated, cells)
    lines = body.splitlines()
    folder_of_deck = os.path.dirname(DECK)
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip()
            line = ".include " + os.path.normpath(os.path.join(folder_of_deck, target))
        out.append(line)
    log = run(folder, "\n".join(out) + "\n")
    try:
        figures = spice.parse_figures(log, FIGURES)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    for line in log.splitlines():
        if re.match(r"^\w+ = \S+$", line):
            print(line)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no figure for {missing}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"op: {error}", file=sys.stderr)
        sys.exit(1)
