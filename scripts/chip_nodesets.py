#!/usr/bin/env python3
"""Nodesets for every node of a chip at its regulating point, each a straight line in the supply.

A whole-chip deck (vout, or loop for the chip with its feedback wire opened) is solved on the
schematics at tt at two supplies, and each node's two
voltages give .nodeset v(node)={a + b*vdd}, so that Newton starts near the solution at any
corner's supply. Extraction keeps the drawn cells' net names, so the lines fit the extracted core
too, less the nodes inside the kit's devices. Written into build/ by make, from the decks and
cells named on the command line.

Usage: chip_nodesets.py DECK --cells CELL.spice ... --vdd LOW HIGH --kit PDK_ROOT -o OUT
"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import spice  # noqa: E402

KIT_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
ILOAD = "1m"
CLOAD = "100p"
VOUT = 1.2
# the controller's test and trim outputs, all low in its reset state
CTRL_HIGH = ("let ctrl_high = abs(v(xchip.sel0)) + abs(v(xchip.sel1)) + abs(v(xchip.sel2)) + "
             "abs(v(xchip.sel3)) + abs(v(xchip.sink_on)) + abs(v(xchip.sink_en)) + "
             "abs(v(xchip.trim0)) + abs(v(xchip.trim1)) + abs(v(xchip.trim2)) + abs(v(xchip.trim3)) + "
             "abs(v(xchip.trim_meas))")
# the simulator settings of every bench run
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class NodesetError(Exception):
    pass


def solve_deck(deck_path, cells, kit, vdd, raw_name, out):
    """The deck at tt and vdd, its includes made absolute and the nodesets being written left
    out, its control block replaced by an operating point written to raw_name. A point with a
    test output high is solved again through a transient operating point, in which the deck's
    .ic lines hold the controller in its reset state."""
    with open(deck_path) as handle:
        text = handle.read()
    folder = os.path.dirname(os.path.abspath(deck_path))
    body = []
    for line in text.split(".control", 1)[0].splitlines()[1:]:
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip()
            target = os.path.normpath(os.path.join(folder, target))
            if target == os.path.abspath(out):
                continue
            line = ".include " + target
        body.append(line)
    header = [f"* nodeset solve of {os.path.basename(deck_path)} at tt, {vdd} V",
              ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    header += [f".include {os.path.join(kit, 'sky130A', 'libs.tech', 'combined', name)}"
               for name in KIT_FILES]
    header += [".temp 27", f".param vdd={vdd}", f".param iload={ILOAD}", f".param cload={CLOAD}"]
    header += [f".include {os.path.abspath(cell)}" for cell in cells]
    control = [".control", "set num_threads=1", "op", CTRL_HIGH, "if ctrl_high > 0.2",
               "  stop after 1", "  tran 1n 1n", "  " + CTRL_HIGH, "end",
               'echo "ctrl_high_v = $&ctrl_high"', "set filetype=ascii", f"write {raw_name}",
               ".endc", ".end"]
    return "\n".join(header + body + control) + "\n"


def read_raw(path):
    """{node: volts} of the node voltages in an ascii raw file of one operating point."""
    try:
        return {name[2:-1]: value for name, value in spice.node_voltages(path).items()}
    except spice.SimulationError as error:
        raise NodesetError(str(error)) from None


def kept(node):
    """False for a node inside a kit device of the regulator's cells (a resistor's body node), which
    the extracted core names otherwise. ngspice ignores a nodeset on a missing node only when its
    value is a plain number: with an expression it stops on a syntax error."""
    return not (node.startswith("xchip.xtop.") and node.count(".") > 3)


def lines_in_supply(low, high, vdd_low, vdd_high):
    """.nodeset lines through each node's voltage at the two supplies."""
    if set(low) != set(high):
        raise NodesetError(f"the two solutions have different nodes: {sorted(set(low) ^ set(high))[:5]}")
    if vdd_high <= vdd_low:
        raise NodesetError(f"supplies {vdd_low} and {vdd_high} are not rising")
    cards = []
    for node in sorted(low):
        if not kept(node):
            continue
        slope = (high[node] - low[node]) / (vdd_high - vdd_low)
        offset = low[node] - slope * vdd_low
        sign = "-" if slope < 0 else "+"
        cards.append(f".nodeset v({node})={{{offset:.5g}{sign}{abs(slope):.5g}*vdd}}")
    return "\n".join(cards) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--vdd", nargs=2, type=float, required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    work = os.path.join(os.path.dirname(os.path.abspath(args.out)), "work")
    os.makedirs(work, exist_ok=True)
    stem = os.path.splitext(os.path.basename(args.out))[0]
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    solutions = []
    for vdd in args.vdd:
        name = f"{stem}_{vdd:g}"
        with open(os.path.join(work, name + ".sp"), "w") as handle:
            handle.write(solve_deck(args.deck, args.cells, args.kit, vdd, name + ".raw", args.out))
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=work, capture_output=True,
                                text=True, timeout=600)
        with open(os.path.join(work, name + ".log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^(error|fatal)", result.stdout + result.stderr,
                                               re.I | re.M):
            raise NodesetError(f"{name}: ngspice failed, see {work}/{name}.log")
        high = re.search(r"^ctrl_high_v = (\S+)", result.stdout, re.M)
        if not high or float(high.group(1)) > 0.2:
            raise NodesetError(f"{name}: the controller is not in its reset state, see {work}/{name}.log")
        solution = read_raw(os.path.join(work, name + ".raw"))
        if abs(solution.get("vout", 0.0) - VOUT) > 0.03 * VOUT:
            raise NodesetError(f"{name}: VOUT is {solution.get('vout')} V, not a regulating point")
        solutions.append(solution)
    with open(args.out, "w") as handle:
        handle.write(f"* generated by scripts/chip_nodesets.py from {args.deck} at tt, "
                     f"{args.vdd[0]:g} and {args.vdd[1]:g} V, {ILOAD}A, {CLOAD}F\n")
        handle.write(lines_in_supply(solutions[0], solutions[1], *args.vdd))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (NodesetError, OSError, subprocess.TimeoutExpired) as error:
        print(f"chip_nodesets: {error}", file=sys.stderr)
        sys.exit(1)
