#!/usr/bin/env python3
"""trim_search: the VREF2 trim's production search on operating points, then PSR at the code found.

VREF2 is planted off by SIGNOFF_PLANT. The trim register and the measuring-mode bit are set by
nodesets on the controller's flip-flops. For each of the 16 codes we solve the chip in normal mode
and in measuring mode, and the procedure takes the code at which VOUT reads the same in both. The
transistors' own best code is the one at which the parallel amplifier sources no current into VP
in normal mode. PSR at 100 kHz is then run at the code found.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = range(-8, 8)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
FAILURES = ("error", "failed", "singular matrix", "timestep too small", "no such vector")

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


def deck(header, netlist, vdd, iload, cload, vref2, code, meas, analysis, start=None):
    """One operating point, from the baseline's nodes and the controller's nodesets when start is
    given, else from gmin stepping in the reset state."""
    if start is None:
        state = f""".include {ROOT}/build/ctrl/ldo_ctrl_reset.nodeset
.options klu noopiter"""
    else:
        register = register_cards(code, meas, "xchip")
        state = f"""{register}
{solved_cards(start, register, "xchip")}
* Gmin stepping drops the nodesets and settles in the reset state, so Newton starts from a solved
* neighbour and the register's nodesets; the controller's outputs are read back. With the default
* 100 iterations some measuring-mode points fell back to the transient operating point, which
* took minutes.
.options gminsteps=0 srcsteps=0 klu itl1=1000"""
    return f"""* trim search, code {code}, measuring mode {meas}
.include {header}
.include {netlist}
.param vdd = {vdd}
.include {ROOT}/cells/ldo_chip.spice
{state}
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
op
{analysis}
.endc
.end
"""


def register_cards(code, meas, chip):
    """The controller's nodesets with the trim register at code and the measuring bit at meas."""
    with open(os.path.join(ROOT, "build", "ctrl", "ldo_ctrl_trim.nodeset")) as handle:
        cards = handle.read()
    cards = re.sub(r"\btrim_code\b", f"({code})", cards)
    cards = re.sub(r"\btrim_meas\b", f"({meas})", cards)
    return cards.replace("v(xchip.", f"v({chip}.")


def solved_cards(start, register, chip):
    """The baseline's nodesets inside a chip, less the nodes that the register's cards set and the
    nets that the register drives."""
    held = set(re.findall(r"v\(([^)]+)\)", register))
    held |= {f"{chip}.trim{bit}" for bit in range(4)} | {f"{chip}.trim_meas"}
    # the register's master latches too, which still hold the neighbour's code
    register_cells = (f"{chip}.xctrl.xtrim_",)
    cards = []
    with open(start) as handle:
        for line in handle:
            if not line.startswith(".nodeset v(xchip."):
                continue
            line = line.replace("v(xchip.", f"v({chip}.")
            node = line.split("v(", 1)[1].split(")", 1)[0]
            if node not in held and not node.startswith(register_cells):
                cards.append(line)
    return "".join(cards)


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


def run(folder, name, text):
    return {key: number(value) for key, value in FIGURE.findall(run_log(folder, name, text))}


def run_log(folder, name, text, timeout=900):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}")
    for line in log.splitlines():
        if any(mark in line.lower() for mark in FAILURES):
            raise BenchError(f"{name}: {line.strip()}")
    return log


BASELINE = """set filetype=ascii
write baseline.raw
"""


def baseline_nodesets(folder, raw_name, nodeset_name):
    """.nodeset lines for every node of a solved operating point."""
    with open(os.path.join(folder, raw_name)) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        start = lines.index("Variables:") + 1
        values_at = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError):
        raise BenchError(f"{raw_name}: not an ascii raw file") from None
    names = [lines[start + index].split()[1] for index in range(count)]
    kinds = [lines[start + index].split()[2] for index in range(count)]
    numbers = " ".join(lines[values_at + 1:]).split()
    values = [float(value) for value in numbers[1:1 + count]]
    if len(values) != count:
        raise BenchError(f"{raw_name}: {len(values)} values for {count} variables")
    cards = [f".nodeset {name}={value:.6g}" for name, kind, value in zip(names, kinds, values)
             if kind == "voltage" and name.startswith("v(") and not name.startswith("v(m.")
             and "body)" not in name]
    if not cards:
        raise BenchError(f"{raw_name}: no node voltages")
    with open(os.path.join(folder, nodeset_name), "w") as handle:
        handle.write("\n".join(cards) + "\n")
    return os.path.join(folder, nodeset_name)


def figures(found, names, name):
    missing = [key for key in names if key not in found]
    if missing:
        raise BenchError(f"{name}: no value printed for {', '.join(missing)}")
    return [found[key] for key in names]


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

    run(folder, "baseline", deck(header, netlist, vdd, iload, cload, vref2, 0, 0, BASELINE))
    start = baseline_nodesets(folder, "baseline.raw", "baseline.nodeset")

    prints = OP_PRINTS.format(vdd=vdd, current=pa_current(netlist))
    # Each point starts from the solution of its neighbour in the same mode, since Newton alone
    # cannot move VOUT far in measuring mode. The measuring mode starts at code 0 from the
    # normal-mode solution there and walks up, then down.
    order = [(0, code) for code in CODES] + [(1, code) for code in range(0, 8)] + \
        [(1, code) for code in range(-1, -9, -1)]
    readings = {}
    solutions = {}
    for meas, code in order:
        name = f"op_{'measuring' if meas else 'normal'}_{code + 8:02d}"
        if meas and code == 0:
            begin = solutions[0, 0]
        elif meas:
            begin = solutions[1, code - 1 if code > 0 else code + 1]
        else:
            begin = start
        analysis = prints + BASELINE.replace("baseline.raw", name + ".raw")
        found = run(folder, name, deck(header, netlist, vdd, iload, cload, vref2, code, meas,
                                       analysis, begin))
        solutions[meas, code] = baseline_nodesets(folder, name + ".raw", name + ".nodeset")
        code_read, meas_read, vout, current = figures(
            found, ["code_read", "meas_read", "vout_v", "pa_current_na"], name)
        if abs(code_read - code) > 0.1 or abs(meas_read - meas) > 0.1:
            raise BenchError(f"{name}: the controller holds code {code_read:.2f} and measuring "
                             f"bit {meas_read:.2f}, not {code} and {meas}")
        readings[meas, code] = (vout, current)

    differences = [readings[1, code][0] - readings[0, code][0] for code in CODES]
    currents = [readings[0, code][1] for code in CODES]
    for code, difference, current in zip(CODES, differences, currents):
        print(f"code {code:+d}: VOUT measuring less normal {1e3 * difference:+.3f} mV, "
              f"parallel amplifier into VP {current:+.1f} nA")
    found_code = CODES[nearest_zero(differences)]
    true_code = CODES[nearest_zero(currents)]
    print(f"code_found = {found_code}")
    print(f"code_true = {true_code}")
    print(f"null_error_steps = {abs(found_code - true_code)}")

    for label, code in (("untrimmed", 0), ("trimmed", found_code)):
        found = run(folder, f"ac_{label}", deck(header, netlist, vdd, iload, cload, vref2, code, 0,
                                                 AC_PRINTS, start))
        (psr,) = figures(found, ["psr_100k_db"], f"ac_{label}")
        print(f"psr_{label}_100k_db = {psr}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
