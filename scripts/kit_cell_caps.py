#!/usr/bin/env python3
"""Wiring capacitance of each node of a kit cell, from Magic's extraction of the kit's own layout.

Magic extracts the cell (capacitance only) and ext2spice writes its parasitic capacitors, to
ground and between nodes. Each node's figure is the sum of the capacitors that touch it, device
capacitance (gates and junctions) left out, since the models give that. This is the check behind
the controller's wire-load estimates in scripts/ctrl_netlist.py (its step aid is not an estimate).

Usage: kit_cell_caps.py CELL --magicrc RC [--out FOLDER]   (CELL such as sky130_fd_sc_hd__dfrtp_1;
make kit-cell-caps passes the kit's magicrc)
"""
import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3}
RAILS = {"VPWR", "VGND", "VPB", "VNB"}


def node_caps(spice_text):
    """{node: fF} summed over the C lines of an ext2spice netlist."""
    caps = defaultdict(float)
    for line in spice_text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line with no value: {line!r}")
        match = re.fullmatch(r"([0-9.eE+-]+)([afp]?)F?", fields[3])
        if not match:
            raise ValueError(f"capacitor value not read: {line!r}")
        value = float(match.group(1)) * SCALE.get(match.group(2), 1e15 if not match.group(2) else 1.0)
        for node in fields[1:3]:
            caps[node] += value
    return dict(caps)


def extract(cell, rc, folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    layout = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/mag" / f"{cell}.mag"
    for path in (layout, rc):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    netlist = folder / f"{cell}.spice"
    script.write_text(
        f"load {layout}\nselect top cell\nextract path {folder}\nextract all\n"
        "ext2spice lvs\next2spice cthresh 0\next2spice rthresh 0\n"
        f"ext2spice -o {netlist}\nquit -noprompt\n")
    netlist.unlink(missing_ok=True)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                          capture_output=True, text=True, timeout=300, cwd=folder)
    if done.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"magic did not extract {cell}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return netlist.read_text()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--magicrc", required=True, type=Path)
    parser.add_argument("--out", default="build/kit_cell_caps")
    args = parser.parse_args(argv)
    try:
        caps = node_caps(extract(args.cell, args.magicrc, (Path(args.out) / args.cell).resolve()))
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not caps:
        print(f"error: no capacitor in the extraction of {args.cell}", file=sys.stderr)
        return 1
    print(f"{args.cell}: wiring capacitance a node (fF), from Magic's extraction of the kit layout")
    for node, value in sorted(caps.items(), key=lambda item: -item[1]):
        if node not in RAILS:
            print(f"  {node:16s} {value:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
