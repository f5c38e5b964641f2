#!/usr/bin/env python3
"""Turns the yosys JSON netlist of ldo_ctrl into a SPICE subcircuit of sky130_fd_sc_hd cells.

The kit's cell netlists carry no junction areas, so the latch nodes inside its flip-flops have
almost no capacitance and ngspice transients of them give wrong logic. Every cell used is written
again under the top's name (ldo_ctrl__dfrtp_1 for sky130_fd_sc_hd__dfrtp_1) with as, ad, ps and pd
on each MOSFET, every net of the gate netlist gets an estimated wire load, and every net of the
controller, inner nets of its cells included, gets the step aid."""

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

# Test-mode start for the power-up bench: Q high, so every latch node takes the inverse of its
# reset level
TEST_NODES = {cell: {node: 1.0 - level for node, level in nodes.items()}
              for cell, nodes in RESET_NODES.items()}
TEST_Q = {cell: 1.0 - level for cell, level in RESET_Q.items()}
# the reset synchroniser's two stages, high once the reset is released
RESET_RELEASED = {"reset_sync0", "reset_n"}
# the deck's parameter that picks the SEL line held high by the channel nodesets
CHANNEL_PARAMETER = "channel"
# the trim register, LSB first, and the deck's parameters that set it in the trim nodesets
TRIM_BITS = ("trim0", "trim1", "trim2", "trim3")
TRIM_MEAS = "trim_meas"
TRIM_CODE_PARAMETER = "trim_code"
TRIM_MEAS_PARAMETER = "trim_meas"
SEQUENTIAL = re.compile(r"__(df|dl[xr]|dlclkp|sdf|edf)")

# junction estimate, as in the analog blocks: one contacted diffusion 0.29 um long a side
DIFFUSION_UM = 0.29
MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$")
KIT_PREFIX = "sky130_fd_sc_hd__"

# wire load estimate for a placed block of about a hundred cells: a fixed part and a part a pin
WIRE_BASE_F = 1e-15
WIRE_PIN_F = 0.5e-15

# Inner nets of a cell (its li1 and poly wiring) get this estimate too. With junction areas
# alone the flip-flops still lost state at clock edges in whole-chip transients on ss_cold.
INNER_WIRE_F = 1e-15

# Step aid, a numerical aid and not an estimate of wiring. With the estimates alone the charge on
# the latch nodes is below ngspice's charge tolerance, and a step over 1 ns let a latch settle in
# its other state with no clock edge. 6 fF on every net of the controller keeps the logic of a
# 1 ns run at the clocked benches' 3 ns ceiling, and leaves the analog blocks' nodes alone.
STEP_AID_F = 6e-15


class NetlistError(Exception):
    pass


def default_cell_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_cells(path):
    """Pin order and device lines of every .subckt in a SPICE file, continuation lines joined."""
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

    cells = {}
    current = None
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            current = fields[1]
            cells[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields and fields[0].lower() == ".ends":
            current = None
        elif current and fields and not fields[0].startswith("*"):
            cells[current][1].append(line.strip())
    if not cells:
        raise NetlistError(f"no .subckt found in the cell library {path}")
    return cells


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE file."""
    return {name: pins for name, (pins, _) in read_cells(path).items()}


def spice_number(text):
    """A SPICE value such as 420000u or 1e+06u as a plain float."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    if not match or match.group(2).lower() not in scale:
        raise NetlistError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scale[match.group(2).lower()]


def with_junctions(line, cell):
    """A device line with as, ad, ps and pd from its width, in um as the kit's models take them."""
    fields = line.split()
    models = [index for index, field in enumerate(fields) if MOSFET.match(field)]
    if not models:
        return line
    params = dict(field.split("=", 1) for field in fields[models[0] + 1:] if "=" in field)
    if "w" not in params:
        raise NetlistError(f"{cell}: device {fields[0]} has no width")
    if any(key in params for key in ("as", "ad", "ps", "pd")):
        return line
    width = spice_number(params["w"])
    area = f"{width * DIFFUSION_UM:.6g}"
    perimeter = f"{width + 2 * DIFFUSION_UM:.6g}"
    return f"{line} ad={area} as={area} pd={perimeter} ps={perimeter}"


def inner_nets(pins, devices):
    """Every net of a cell that is not one of its pins, in order of first use."""
    inner = []
    for device in devices:
        for node in device.split()[1:]:
            if "=" in node or node.startswith("sky130_"):
                break
            if node not in pins and node not in inner:
                inner.append(node)
    return inner


def inner_loads(pins, devices):
    """One capacitor to VGND on every net of a cell that is not one of its pins."""
    return [f"ci_{spice_name(node)} {node} VGND {INNER_WIRE_F * 1e15:g}f"
            for node in inner_nets(pins, devices)]


def step_aids(nets, farads):
    """The step aid on each net, none when farads is zero."""
    if not farads:
        return []
    return [f"ca_{spice_name(net)} {net} VGND {farads * 1e15:g}f" for net in nets]


def add_hold_buffers(module, buffer):
    """A buffer cell ahead of every flip-flop's D input.

    The flip-flops share one clock net, so the shortest paths between them (a counter bit through
    two gates to its neighbour) race the hold time of the next flop. In whole-chip transients at
    tt such a race lost counter bits, so every D input gets the delay a hold repair would add."""
    cells = module["cells"]
    used = [bit for entry in module["ports"].values() for bit in entry.get("bits", [])]
    used += [bit for entry in module["netnames"].values() for bit in entry.get("bits", [])]
    used += [bit for entry in cells.values()
             for bits in entry.get("connections", {}).values() for bit in bits]
    next_bit = 1 + max([bit for bit in used if isinstance(bit, int)], default=1)
    for name in sorted(cells):
        entry = cells[name]
        if not SEQUENTIAL.search(str(entry.get("type"))):
            continue
        connections = entry.get("connections", {})
        if "D" not in connections:
            raise NetlistError(f"flip-flop {name} has no D input")
        hold = f"hold_{name}"
        if hold in cells:
            raise NetlistError(f"cell name {hold} is used twice")
        cells[hold] = {"type": buffer, "connections": {"A": connections["D"], "X": [next_bit]}}
        connections["D"] = [next_bit]
        next_bit += 1
    return module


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

    def local_name(self, kind):
        """Name of this netlist's copy of a kit cell."""
        short = kind[len(KIT_PREFIX):] if kind.startswith(KIT_PREFIX) else kind
        return f"{self.top}__{short}"

    def pin_counts(self):
        """Pins on every net but the rails."""
        pins = {}
        for name in self.ports:
            pins[name] = pins.get(name, 0) + 1
        for _, _, nodes, _ in self.instances:
            for node in nodes:
                if node not in ("VPWR", "VGND"):
                    pins[node] = pins.get(node, 0) + 1
        return pins

    def wire_loads(self):
        """One capacitor to VGND on every net but the rails, sized by its pin count."""
        return [f"cw_{net} {net} VGND {(WIRE_BASE_F + WIRE_PIN_F * count) * 1e15:g}f"
                for net, count in self.pin_counts().items()]

    def spice(self, source, creator, cells, step_aid=STEP_AID_F):
        aid = f"the {step_aid * 1e15:g} fF step aid on every net" if step_aid else "no step aid"
        lines = [
            f"* Generated by scripts/ctrl_netlist.py from {source} ({creator}), do not edit",
            "* Copies of the sky130_fd_sc_hd cells it uses, with junction areas, a wire load",
            f"* estimate on every net and {aid}",
            f".subckt {self.top} VPWR VGND {' '.join(self.ports)}",
        ]
        lines += [f"{instance} {' '.join(nodes)} {self.local_name(kind)}"
                  for instance, kind, nodes, _ in self.instances]
        lines.append("* wire loads")
        lines += self.wire_loads()
        if step_aid:
            lines.append("* step aid")
            lines += step_aids(self.pin_counts(), step_aid)
        lines.append(f".ends {self.top}")

        for kind in sorted({kind for _, kind, _, _ in self.instances}):
            pins, devices = cells[kind]
            if not devices:
                raise NetlistError(f"cell {kind} has no devices in the cell library")
            lines.append("")
            lines.append(f"* {kind} with junction areas")
            lines.append(f".subckt {self.local_name(kind)} {' '.join(pins)}")
            lines += [with_junctions(device, kind) for device in devices]
            lines += inner_loads(pins, devices)
            lines += step_aids(inner_nets(pins, devices), step_aid)
            lines.append(f".ends {self.local_name(kind)}")
        return "\n".join(lines) + "\n"

    def reset_nodesets(self, path, vdd):
        """.nodeset lines that put every flip-flop in its reset state."""
        return self._state_lines(".nodeset", "reset", path, vdd, lambda q: False)

    def test_state_ic(self, path, vdd, required=()):
        """.ic lines that put every flip-flop in the test-mode state, Q high, with a flip-flop on
        each of the required nets."""
        missing = sorted(set(required) - self.flop_nets())
        if missing:
            raise NetlistError(f"no flip-flop drives {', '.join(missing)}")
        return self._state_lines(".ic", "test-mode", path, vdd, lambda q: True)

    def channel_nodesets(self, path, vdd, selects, high_nets, parameter):
        """.nodeset lines with each flip-flop of selects high when the deck's parameter equals its
        channel, the flip-flops on high_nets high, and the rest in reset."""
        missing = sorted((set(selects) | set(high_nets)) - self.flop_nets())
        if missing:
            raise NetlistError(f"no flip-flop drives {', '.join(missing)}")

        def state(q):
            if q in selects:
                return f"{parameter} == {selects[q]}"
            return q in high_nets

        return self._state_lines(".nodeset", "reset", path, vdd, state)

    def trim_nodesets(self, path, vdd, code_bits, meas_net, code_parameter, meas_parameter,
                      high_nets):
        """.nodeset lines with the flip-flops of code_bits (LSB first) at the two's complement of
        the deck's code_parameter, the flip-flop on meas_net high when meas_parameter is 1, the
        flip-flops on high_nets high, and the rest in reset."""
        missing = sorted((set(code_bits) | {meas_net} | set(high_nets)) - self.flop_nets())
        if missing:
            raise NetlistError(f"no flip-flop drives {', '.join(missing)}")

        # Bit i of the code is bit i of code + 2^n for n code bits, which ngspice gets with floor().
        offset = 2 ** len(code_bits)
        conditions = {net: f"floor(({code_parameter} + {offset}) / {2 ** index}) - "
                           f"2 * floor(({code_parameter} + {offset}) / {2 ** (index + 1)}) == 1"
                      for index, net in enumerate(code_bits)}
        conditions[meas_net] = f"{meas_parameter} == 1"
        return self._state_lines(".nodeset", "reset", path, vdd,
                                 lambda q: conditions.get(q, q in high_nets))

    def flop_nets(self):
        """Q nets of the flip-flops whose reset state is known."""
        return {pins["Q"] for _, kind, _, pins in self.instances if kind in RESET_NODES}

    def _state_lines(self, card, state, path, vdd, is_high):
        prefix = f"{path}." if path else ""
        ports = {name.lower() for name in self.ports}
        lines = []
        for instance, kind, _, pins in self.instances:
            if kind in RESET_NODES:
                high = is_high(pins["Q"])
                levels = [(f"{instance}.{node}", TEST_NODES[kind][node], level)
                          for node, level in RESET_NODES[kind].items()]
                if pins["Q"].lower() not in ports and pins["Q"] not in RAILS:
                    levels.append((pins["Q"], TEST_Q[kind], RESET_Q[kind]))
                lines.append(f"{card} " + " ".join(
                    f"v({prefix}{node})={state_level(high, test, reset, vdd)}"
                    for node, test, reset in levels))
            elif SEQUENTIAL.search(kind):
                raise NetlistError(f"no {state} state is known for {instance} ({kind})")
        if not lines:
            raise NetlistError("the netlist holds no flip-flop to seed")
        return lines


def state_level(high, test, reset, vdd):
    """A node's level in volts, or an expression that picks it when high is a condition."""
    if high is True:
        return f"{test * vdd:g}"
    if high is False:
        return f"{reset * vdd:g}"
    return f"{{{high} ? {test * vdd:g} : {reset * vdd:g}}}"


def write_seed_file(path, source, lines, about):
    header = [f"* Generated by scripts/ctrl_netlist.py from {source}, do not edit", f"* {about}"]
    Path(path).write_text("\n".join(header + lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="ldo_ctrl")
    parser.add_argument("--cells", default=None,
                        help="cell library SPICE file (default: sky130_fd_sc_hd.spice under $PDK_ROOT)")
    parser.add_argument("--no-step-aid", action="store_true",
                        help="leave out the step aid, for runs at a 1 ns step ceiling")
    parser.add_argument("--nodeset", help="also write reset-state .nodeset lines to this file")
    parser.add_argument("--instance", default="xchip.xctrl",
                        help="instance path of the subcircuit in the deck (default: xchip.xctrl)")
    parser.add_argument("--vdd", type=float, default=1.8, help="VPWR level for the nodesets (V)")
    parser.add_argument("--hold-buffer", help="cell to place ahead of every flip-flop's D input")
    parser.add_argument("--test-state-ic",
                        help="also write .ic lines that start every flip-flop in test mode (Q high), "
                             "the trim register at 1111 and measuring")
    parser.add_argument("--channel-nodeset", metavar="FILE",
                        help="also write .nodeset lines for test mode with the sink stopped and "
                             f"the SEL line high that the deck's parameter {CHANNEL_PARAMETER} "
                             "names (0 to 3)")
    parser.add_argument("--trim-nodeset", metavar="FILE",
                        help="also write .nodeset lines for the reset state, released, with the "
                             f"trim code that the deck's parameter {TRIM_CODE_PARAMETER} names "
                             f"(-8 to 7) and the measuring bit of its parameter "
                             f"{TRIM_MEAS_PARAMETER} (0 or 1)")
    parser.add_argument("--test-state-vdd", type=float, default=1.0,
                        help="VPWR level for the test-state .ic lines, the power-up ramp's start (V)")
    args = parser.parse_args(argv)

    try:
        module, creator = load_module(args.json, args.top)
        if args.hold_buffer:
            add_hold_buffers(module, args.hold_buffer)
        cells = read_cells(args.cells or default_cell_library())
        netlist = Netlist(module, {name: pins for name, (pins, _) in cells.items()}, args.top)
        text = netlist.spice(args.json, creator, cells, 0.0 if args.no_step_aid else STEP_AID_F)
        nodesets = None
        if args.nodeset:
            nodesets = netlist.reset_nodesets(args.instance, args.vdd)
        channels = None
        if args.channel_nodeset:
            selects = {f"sel{channel}": channel for channel in range(4)}
            channels = netlist.channel_nodesets(args.instance, args.vdd, selects,
                                                {"sink_en"} | RESET_RELEASED, CHANNEL_PARAMETER)
        trims = None
        if args.trim_nodeset:
            # The synchronised reset clears the measuring bit, so these hold it released.
            trims = netlist.trim_nodesets(args.instance, args.vdd, TRIM_BITS, TRIM_MEAS,
                                          TRIM_CODE_PARAMETER, TRIM_MEAS_PARAMETER,
                                          RESET_RELEASED)
        test_state = None
        if args.test_state_ic:
            # the trim register at 1111 (-1) and measuring, for the power-on reset to clear
            test_state = netlist.test_state_ic(args.instance, args.test_state_vdd,
                                               TRIM_BITS + (TRIM_MEAS,))
    except NetlistError as error:
        print(f"ctrl_netlist: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    where = args.instance or "the top level"
    if nodesets is not None:
        write_seed_file(args.nodeset, args.json, nodesets,
                        f"Reset state of every flip-flop of {args.top} at {where}, VPWR {args.vdd:g} V")
    if channels is not None:
        write_seed_file(args.channel_nodeset, args.json, channels,
                        f"Test mode on the channel that the parameter {CHANNEL_PARAMETER} names, "
                        f"sink stopped, of {args.top} at {where}, VPWR {args.vdd:g} V")
    if trims is not None:
        write_seed_file(args.trim_nodeset, args.json, trims,
                        f"Reset state, released, with the trim code of the parameter "
                        f"{TRIM_CODE_PARAMETER} and the measuring bit of the parameter "
                        f"{TRIM_MEAS_PARAMETER}, of {args.top} at {where}, VPWR {args.vdd:g} V")
    if test_state is not None:
        write_seed_file(args.test_state_ic, args.json, test_state,
                        f"Test-mode state (Q high) of every flip-flop of {args.top} at {where}, "
                        f"trim code 1111 and trim_meas high among them, "
                        f"VPWR {args.test_state_vdd:g} V")
    print(f"ctrl_netlist: {len(netlist.instances)} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
