#!/usr/bin/env python3
"""trim_search: the VREF2 trim's production search on operating points, then PSR at the code found.

VREF2 is planted off by SIGNOFF_PLANT. The trim register and the measuring-mode bit are set on the
controller's flip-flops: by .ic clamps for the operating points, each the bias point of a
transient stopped after its first step, and by nodesets for the AC runs. Each code is solved in
normal mode and in measuring mode, and the procedure takes the code at which VOUT reads the same in
both. The transistors' own best code is the one at which the parallel amplifier sources no current
into VP in normal mode. Both readings move one way with the code, so the codes are walked from 0
until each has changed sign between two neighbours, or has reached an end code. PSR at 100 kHz is
then run at the code found.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import spice  # noqa: E402

CODES = range(-8, 8)

PA_PATH = "xchip.xtop.xpa"


class BenchError(Exception):
    pass


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def setting(name, default=None):
    for key in (f"SIGNOFF_{name.upper()}", f"SIGNOFF_{name}"):
        if os.environ.get(key):
            return os.environ[key]
    if default is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set")
    return default


def pa_current(netlist):
    """Expression for the current that ldo_pa's devices drive into VP, from its netlist.

    Extraction renames devices, so they are found by the VP net on their drain or source.
    """
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    inside = False
    pins = []
    terms = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == "ldo_pa":
            inside = True
            pins = [field.lower() for field in fields[2:]]
            continue
        if inside and fields[0].lower().startswith(".ends"):
            break
        if not inside or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        model = next((field for field in fields[5:] if "fet" in field.lower() and "=" not in field), None)
        if model is None:
            continue
        # Only pfets from VIN and nfets to VSS drive VP, so each current's direction follows from
        # its kind, whichever terminal extraction named the drain.
        if "vp" in (fields[1].lower(), fields[3].lower()):
            vector = f"abs(@m.{PA_PATH}.{fields[0].lower()}.m{model.lower()}[id])"
            terms.append(("+" if "pfet" in model.lower() else "-") + vector)
    if "vp" not in pins or not terms:
        raise BenchError(f"{netlist}: no ldo_pa device on VP")
    return "0 " + " ".join(f"{term[0]} {term[1:]}" for term in terms)


def deck(header, netlist, vdd, iload, cload, vref2, code, meas, analysis, start=None, held=True,
         logic=None):
    """One operating point of the chip with the trim register at code and the measuring bit at meas.

    When held, the controller's flip-flops are clamped by .ic lines and the point is the bias point
    of a transient stopped after its first step, so that gmin and source stepping, when Newton
    fails, keep the register's state. When not held (for the AC runs), the same state is only a
    nodeset, and the point must start from the solved operating point at that code. start names
    the .nodeset file of a solved point whose nodes seed Newton, and logic one at the same code
    whose controller and trim switches seed theirs."""
    register = register_cards(code, meas, "xchip", vdd)
    if held:
        state = register.replace(".nodeset ", ".ic ")
    else:
        state = register
    if start is not None:
        state += "\n" + solved_cards(start, register, "xchip", logic)
    return f"""* trim search, code {code}, measuring mode {meas}
.include {header}
.include {netlist}
.param vdd = {vdd}
.include {ROOT}/cells/ldo_chip.spice
{state}
* KLU went to NaN in Newton on some codes at ss_cold, which left only the slow fallbacks; the
* default solver converged on the same points in about 60 iterations.
.options itl1=300
.include {ROOT}/benches/pins.inc
.include {ROOT}/benches/idle.inc

vin vin 0 {vdd} ac 1
ven en_src 0 {vdd}
ren en_src en 1k
xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
iload vout 0 {iload}
cext vout 0 {cload - 10e-12}

.control
set num_threads=1
alter vref2 dc = {vref2}
{"stop after 1" + chr(10) + "tran 1n 1n" if held else "op"}
{analysis}
.endc
.end
"""


def register_cards(code, meas, chip, vdd):
    """The controller's nodesets with the trim register at code and the measuring bit at meas, and
    each high level at the chip's supply in place of the file's VPWR."""
    with open(os.path.join(ROOT, "build", "ctrl", "ldo_ctrl_trim.nodeset")) as handle:
        cards = handle.read()
    supply = re.search(r"VPWR ([0-9.]+) V", cards)
    if not supply:
        raise BenchError("ldo_ctrl_trim.nodeset names no VPWR")
    # a level follows '=' or a ternary's '?' or ':'
    cards = re.sub(r"(=|\? |: )" + re.escape(supply.group(1)) + r"(?=[\s}]|$)",
                   lambda match: f"{match.group(1)}{vdd:g}", cards)
    cards = re.sub(r"\btrim_code\b", f"({code})", cards)
    cards = re.sub(r"\btrim_meas\b", f"({meas})", cards)
    return cards.replace("v(xchip.", f"v({chip}.")


def solved_cards(start, register, chip, logic=None):
    """The nodesets of a solved point inside a chip, less the nodes that the register's cards set
    and the nets that the register drives. When logic names a solved point at the same code, the
    controller's and the trim switches' nodes come from it."""
    held = set(re.findall(r"v\(([^)]+)\)", register))
    held |= {f"{chip}.trim{bit}" for bit in range(4)} | {f"{chip}.trim_meas"}
    # the register's master latches too, which still hold the neighbour's code
    register_cells = (f"{chip}.xctrl.xtrim_",)
    decoded = (f"{chip}.xctrl.", f"{chip}.xtop.xtrim.")
    same_code = read_cards(logic, chip) if logic else {}
    cards = []
    for node, line in read_cards(start, chip).items():
        if node in held or node.startswith(register_cells):
            continue
        if node.startswith(decoded) and node in same_code:
            line = same_code[node]
        cards.append(line)
    return "".join(cards)


def read_cards(path, chip):
    """A solved point's .nodeset lines inside the chip, by node."""
    cards = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith(".nodeset v(xchip."):
                line = line.replace("v(xchip.", f"v({chip}.")
                cards[line.split("v(", 1)[1].split(")", 1)[0]] = line
    return cards


OP_PRINTS = """let code_read = (v(xchip.trim0) + 2*v(xchip.trim1) + 4*v(xchip.trim2) - 8*v(xchip.trim3))/{vdd}
let meas_read = v(xchip.trim_meas)/{vdd}
let vout_v = v(vout)
let pa_current_na = 1e9*({current})
echo "code_read = $&code_read"
echo "meas_read = $&meas_read"
echo "vout_v = $&vout_v"
echo "pa_current_na = $&pa_current_na"
"""

AC_PRINTS = """ac dec 20 10k 1meg
let psr = -db(v(vout))
meas ac psr_100k find psr at=100k
echo "psr_100k_db = $&psr_100k"
"""


def run_log(folder, name, text, timeout=900):
    """Runs one deck in folder through the model's runner, which fails on any ngspice failure."""
    try:
        return spice.run(name, text, folder, timeout)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None


def run(folder, name, text, names):
    try:
        return spice.parse_figures(run_log(folder, name, text), names)
    except spice.SimulationError as error:
        raise BenchError(f"{name}: {error}") from None


WRITE_RAW = """set filetype=ascii
write {name}.raw
"""


def solved_nodesets(folder, raw_name, nodeset_name):
    """.nodeset lines for every node of a solved operating point."""
    try:
        nodes = spice.node_voltages(os.path.join(folder, raw_name))
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    cards = [f".nodeset {name}={value:.6g}" for name, value in nodes.items()]
    with open(os.path.join(folder, nodeset_name), "w") as handle:
        handle.write("\n".join(cards) + "\n")
    return os.path.join(folder, nodeset_name)


def sequences(readings, codes):
    """VOUT in measuring mode less normal mode, and the parallel amplifier's current in normal mode,
    at each of codes."""
    missing = [(meas, code) for meas in (0, 1) for code in codes if (meas, code) not in readings]
    if missing:
        raise BenchError(f"no reading at {missing}")
    differences = [readings[1, code][0] - readings[0, code][0] for code in codes]
    currents = [readings[0, code][1] for code in codes]
    return differences, currents


def next_code(readings):
    """The code to solve next, or None when both readings have changed sign between neighbours or
    reached an end code. The solved codes stay one unbroken run that holds 0, and the run grows on
    the side where the reading that has not changed sign comes nearer zero."""
    solved = sorted(code for meas, code in readings if meas == 0)
    if not solved:
        return 0
    low, high = solved[0], solved[-1]
    if solved != list(range(low, high + 1)):
        raise BenchError(f"solved codes {solved} leave a gap")
    for values in sequences(readings, solved):
        if any(a * b <= 0 for a, b in zip(values, values[1:])):
            continue
        if low == high:
            return high + 1 if high < CODES[-1] else low - 1
        upward = abs(values[-1]) < abs(values[0])
        if upward and high < CODES[-1]:
            return high + 1
        if not upward and low > CODES[0]:
            return low - 1
    return None


def choose(readings):
    """The code found by the procedure (VOUT in measuring mode nearest VOUT in normal mode) and the
    transistors' own best code (the parallel amplifier's current into VP nearest zero in normal
    mode), from (VOUT, current) by (measuring bit, code); each solved code's line is printed."""
    if next_code(readings) is not None:
        raise BenchError("the solved codes bracket neither null: "
                         f"{sorted(code for meas, code in readings if meas == 0)}")
    codes = sorted(code for meas, code in readings if meas == 0)
    differences, currents = sequences(readings, codes)
    for code, difference, current in zip(codes, differences, currents):
        print(f"code {code:+d}: VOUT measuring less normal {1e3 * difference:+.3f} mV, "
              f"parallel amplifier into VP {current:+.1f} nA")
    return codes[nearest_zero(differences)], codes[nearest_zero(currents)]


def nearest_zero(values):
    """Index of the value closest to zero."""
    return min(range(len(values)), key=lambda index: abs(values[index]))


def main():
    header = os.path.abspath(setting("header"))
    netlist = os.path.abspath(setting("netlist"))
    folder = os.path.abspath(setting("dir"))
    vdd = number(setting("vdd"))
    iload = number(setting("iload", "10m"))
    cload = number(setting("cload", "100p"))
    plant = number(setting("plant", "0"))
    vref2 = 0.5 + plant
    os.makedirs(folder, exist_ok=True)

    prints = OP_PRINTS.format(vdd=vdd, current=pa_current(netlist))
    names = ["code_read", "meas_read", "vout_v", "pa_current_na"]
    # Normal mode starts at code 0 from no nodeset, then each code from code 0's solution. The
    # measuring mode starts at code 0 from the normal-mode solution there, and each further code
    # from its neighbour nearer 0.
    readings = {}
    solutions = {}
    code = next_code(readings)
    while code is not None:
        for meas in (0, 1):
            name = f"op_{'measuring' if meas else 'normal'}_{code + 8:02d}"
            if (meas, code) == (0, 0):
                begin = None
            elif meas and code == 0:
                begin = solutions[0, 0]
            elif meas:
                begin = solutions[1, code - 1 if code > 0 else code + 1]
            else:
                begin = solutions[0, 0]
            # A neighbour's logic contradicts the new code, and from it Newton failed on most
            # measuring-mode points on ff_hot; the normal-mode point at the same code has it right.
            logic = solutions[0, code] if meas else None
            analysis = prints + WRITE_RAW.format(name=name)
            found = run(folder, name, deck(header, netlist, vdd, iload, cload, vref2, code, meas,
                                           analysis, begin, logic=logic), names)
            solutions[meas, code] = solved_nodesets(folder, name + ".raw", name + ".nodeset")
            held_code(name, found, code, meas)
            readings[meas, code] = (found["vout_v"], found["pa_current_na"])
        code = next_code(readings)

    found_code, true_code = choose(readings)
    print(f"code_found = {found_code}")
    print(f"code_true = {true_code}")
    print(f"null_error_steps = {abs(found_code - true_code)}")

    # The AC runs hold the register by nodesets alone, from the solved point at their code.
    for label, code in (("untrimmed", 0), ("trimmed", found_code)):
        name = f"ac_{label}"
        found = run(folder, name, deck(header, netlist, vdd, iload, cload, vref2, code, 0,
                                       prints + AC_PRINTS, solutions[0, code], held=False),
                    names + ["psr_100k_db"])
        held_code(name, found, code, 0)
        print(f"psr_{label}_100k_db = {found['psr_100k_db']}")


def held_code(name, found, code, meas):
    if abs(found["code_read"] - code) > 0.1 or abs(found["meas_read"] - meas) > 0.1:
        raise BenchError(f"{name}: the controller holds code {found['code_read']:.2f} and "
                         f"measuring bit {found['meas_read']:.2f}, not {code} and {meas}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
