#!/usr/bin/env python3
"""Turns the yosys JSON netlist of ldo_ctrl into a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

RAILS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CONSTANTS = {"0": "VGND", "1": "VPWR"}

# Outputs that may be left open (the tie cell drives HI and LO, and yosys connects one)
OPEN_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}

# Reset state of each flip-flop as internal nodes and their level in units of VPWR. Only the slave
# latch holds state with TCLK low, since the master is then transparent and follows D.
RESET_NODES = {
    f"sky130_fd_sc_hd__dfrtp_{drive}": {"a_1108_47#": 0.0, "a_1283_21#": 1.0}
    for drive in (1, 2, 4)
}
RESET_Q = {cell: 0.0 for cell in RESET_NODES}
SEQUENTIAL = re.compile(r"__(df|dl|sdf|edf)")


class NetlistError(Exception):
    pass


def default_cell_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE file, continuation lines included."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error.strerror}") from error

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in the cell library {path}")
    return pins


def load_module(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no 'modules' section, so it is not a yosys JSON netlist")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} holds no module '{top}'")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module '{top}' in {path} has no '{key}' section")
    return module, str(design.get("creator", "yosys")).split(" (")[0]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_names(bits, name, offset):
    """One name a bit: the plain name for a single bit, name plus index for a bus."""
    if len(bits) == 1:
        return [name]
    return [f"{name}{offset + index}" for index in range(len(bits))]


class Netlist:
    def __init__(self, module, cell_pins, top):
        self.top = top
        self.names = {}
        self.used = set()
        self.ports = []
        self.instances = []
        self._name_ports(module["ports"])
        self._name_nets(module["netnames"])
        self._build_instances(module["cells"], cell_pins)

    def _claim(self, name):
        key = name.lower()
        if key in self.used:
            return False
        self.used.add(key)
        return True

    def _name_ports(self, ports):
        self._claim("VPWR")
        self._claim("VGND")
        for port, entry in ports.items():
            bits = entry.get("bits")
            if not isinstance(bits, list) or not bits:
                raise NetlistError(f"port '{port}' has no bits")
            for bit, name in zip(bits, bit_names(bits, spice_name(port), entry.get("offset", 0))):
                if not isinstance(bit, int):
                    raise NetlistError(f"port bit {name} is the constant '{bit}' and needs a tie cell")
                if bit in self.names:
                    raise NetlistError(f"ports {self.names[bit]} and {name} share one net")
                if not self._claim(name):
                    raise NetlistError(f"port name {name} is used twice")
                self.names[bit] = name
                self.ports.append(name)

    def _name_nets(self, netnames):
        for net in sorted(netnames):
            entry = netnames[net]
            if entry.get("hide_name", 0):
                continue
            bits = entry.get("bits", [])
            for bit, name in zip(bits, bit_names(bits, spice_name(net), entry.get("offset", 0))):
                if isinstance(bit, int) and bit not in self.names and self._claim(name):
                    self.names[bit] = name

    def net(self, bit, where):
        if isinstance(bit, str):
            if bit in CONSTANTS:
                return CONSTANTS[bit]
            raise NetlistError(f"{where} is tied to the undefined value '{bit}'")
        if bit not in self.names:
            name = f"net{bit}"
            if not self._claim(name):
                raise NetlistError(f"net name {name} is used twice")
            self.names[bit] = name
        return self.names[bit]

    def _build_instances(self, cells, cell_pins):
        for cell, entry in cells.items():
            kind = entry.get("type")
            if kind not in cell_pins:
                raise NetlistError(f"cell {cell} has type {kind}, which is not a subcircuit in the "
                                   "cell library")
            instance = "x" + spice_name(cell)
            if not self._claim(instance):
                raise NetlistError(f"instance name {instance} is used twice")

            connections = entry.get("connections", {})
            pins = cell_pins[kind]
            for pin in connections:
                if pin not in pins:
                    raise NetlistError(f"pin {pin} of cell {cell} ({kind}) is not a pin of its "
                                       "subcircuit")

            nodes = []
            for pin in pins:
                if pin in RAILS:
                    nodes.append(RAILS[pin])
                elif pin in connections:
                    bits = connections[pin]
                    if not isinstance(bits, list) or len(bits) != 1:
                        raise NetlistError(f"pin {pin} of cell {cell} is not connected to one bit")
                    nodes.append(self.net(bits[0], f"pin {pin} of cell {cell}"))
                elif pin in OPEN_OUTPUTS.get(kind, ()):
                    open_net = f"{instance}_{pin}_open"
                    if not self._claim(open_net):
                        raise NetlistError(f"net name {open_net} is used twice")
                    nodes.append(open_net)
                else:
                    raise NetlistError(f"pin {pin} of cell {cell} ({kind}) is not connected")
            self.instances.append((instance, kind, nodes, dict(zip(pins, nodes))))

    def spice(self, source, creator):
        lines = [
            f"* Generated by scripts/ctrl_netlist.py from {source} ({creator}), do not edit",
            "* Cells are sky130_fd_sc_hd subcircuits; the includer loads the kit's cell netlist.",
            f".subckt {self.top} VPWR VGND {' '.join(self.ports)}",
        ]
        lines += [f"{instance} {' '.join(nodes)} {kind}" for instance, kind, nodes, _ in self.instances]
        lines.append(f".ends {self.top}")
        return "\n".join(lines) + "\n"

    def reset_nodesets(self, path, vdd):
        """.nodeset lines that put every flip-flop in its reset state."""
        prefix = f"{path}." if path else ""
        ports = {name.lower() for name in self.ports}
        lines = []
        for instance, kind, _, pins in self.instances:
            if kind in RESET_NODES:
                levels = [(f"{instance}.{node}", level) for node, level in RESET_NODES[kind].items()]
                if pins["Q"].lower() not in ports and pins["Q"] not in RAILS:
                    levels.append((pins["Q"], RESET_Q[kind]))
                lines.append(".nodeset " + " ".join(
                    f"v({prefix}{node})={level * vdd:g}" for node, level in levels))
            elif SEQUENTIAL.search(kind):
                raise NetlistError(f"no reset state is known for {instance} ({kind})")
        if not lines:
            raise NetlistError("the netlist holds no flip-flop to seed")
        return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="ldo_ctrl")
    parser.add_argument("--cells", default=None,
                        help="cell library SPICE file (default: sky130_fd_sc_hd.spice under $PDK_ROOT)")
    parser.add_argument("--nodeset", help="also write reset-state .nodeset lines to this file")
    parser.add_argument("--instance", default="xchip.xctrl",
                        help="instance path of the subcircuit in the deck (default: xchip.xctrl)")
    parser.add_argument("--vdd", type=float, default=1.8, help="VPWR level for the nodesets (V)")
    args = parser.parse_args(argv)

    try:
        module, creator = load_module(args.json, args.top)
        cell_pins = read_cell_pins(args.cells or default_cell_library())
        netlist = Netlist(module, cell_pins, args.top)
        text = netlist.spice(args.json, creator)
        nodesets = None
        if args.nodeset:
            nodesets = netlist.reset_nodesets(args.instance, args.vdd)
    except NetlistError as error:
        print(f"ctrl_netlist: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    if nodesets is not None:
        header = [
            f"* Generated by scripts/ctrl_netlist.py from {args.json}, do not edit",
            f"* Reset state of every flip-flop of {args.top} at {args.instance or 'the top level'}, "
            f"VPWR {args.vdd:g} V",
        ]
        Path(args.nodeset).write_text("\n".join(header + nodesets) + "\n")
    print(f"ctrl_netlist: {len(netlist.instances)} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
