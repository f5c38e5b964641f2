"""Block benches of the model, each a deck on the corner's header and netlist."""
import os

from . import spice

LOADS = (1e-4, 1e-3, 1e-2)
LOAD_NAMES = ("0m1", "1m", "10m")
VOUT_HELD = 1.2
AC_SWEEP = "dec 10 1 1g"
NOISE_SWEEP = "dec 20 10 100k"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# bench side of the bias pin, as on the chip: 10 uA with its 1 MOhm shunt into an nfet_01v8 diode
BIAS_NB = """
ibias 0 nb 10u
rbias nb 0 1meg
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
"""

# PMOS bias line made from NB as the error amplifier makes it
BIAS_PB = """
xpn pb nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
xpb pb pb vin vin sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
"""

# next stage of VP: the follower into the pass gate, VOUT held
PASS_CHAIN = """
xbuf vin 0 vin nb vp vg ldo_buf
xpass vin 0 vg vout vfbp ldo_pass
vo vout 0 dc {vout}
"""


def ac_run(source, output, vectors, sweep=AC_SWEEP):
    """Control lines for one AC run with only source driven, written to output."""
    return "\n".join([f"alter @{source}[acmag] = 1", f"ac {sweep}", *[f"let {name} = {expression}"
                      for name, expression in vectors], f"wrdata {output} " + " ".join(name for name, _ in vectors),
                      f"alter @{source}[acmag] = 0"])


def echo_lines(values):
    lines = []
    for name, expression in values:
        lines.append(f"let {name} = {expression}")
        lines.append(f'echo "{name} = $&{name}"')
    return "\n".join(lines)


class Benches:
    def __init__(self, corner):
        self.corner = corner
        self.folder = os.path.join(corner.folder, "model")

    def run(self, name, title, body, control, figures=()):
        text = spice.deck_text(title, self.corner, body, control)
        log = spice.run(name, text, self.folder)
        return spice.parse_figures(log, list(figures)) if figures else {}

    def table(self, name, vectors, complex_values=True):
        return spice.read_table(os.path.join(self.folder, name), vectors, complex_values)

    # pass device: gate voltage for each load, then its admittances there
    def pass_device(self):
        vdd = self.corner.vdd
        body = f"""
vin vin 0 {vdd}
vg vg 0 dc 0
vo vout 0 dc {VOUT_HELD}
xdut vin 0 vg vout vfb ldo_pass
hsense nsense 0 vo 1
"""
        names = [f"vg_{load}" for load in LOAD_NAMES]
        control = [f"dc vg 0 {vdd} 1m", "let io = i(vo)"]
        for load, name in zip(LOADS, names):
            control.append(f"meas dc {name} when io={load}")
            control.append(f'echo "{name} = $&{name}"')
        gates = self.run("pass_dc", "model pass_dc: pass gate voltage at each load", body, "\n".join(control), names)

        results = {}
        for load, load_name in zip(LOADS, LOAD_NAMES):
            gate = gates[f"vg_{load_name}"]
            stem = f"pass_{load_name}"
            control = [f"alter vg dc = {gate!r}", "op",
                       echo_lines([("i_pass", "-i(vin)"), ("i_load", "i(vo)"), ("v_fb", "v(vfb)")]),
                       ac_run("vg", f"{stem}_gate.txt", [("y", "i(vo)")]),
                       ac_run("vin", f"{stem}_vin.txt", [("y", "i(vo)")]),
                       ac_run("vo", f"{stem}_out.txt", [("y", "-i(vo)")])]
            if load == LOADS[-1]:
                control += ["noise v(nsense) vg " + NOISE_SWEEP, "setplot previous",
                            f"wrdata {stem}_inoise.txt onoise_spectrum",
                            "noise v(vfb) vg " + NOISE_SWEEP, "setplot previous",
                            f"wrdata {stem}_fbnoise.txt onoise_spectrum"]
            op = self.run(stem, f"model {stem}: ldo_pass at {load_name}A, VOUT held", body, "\n".join(control),
                          ["i_pass", "i_load", "v_fb"])
            result = {"gate": gate, **op,
                      "y_gate": self.table(f"{stem}_gate.txt", ["y"]),
                      "y_vin": self.table(f"{stem}_vin.txt", ["y"]),
                      "y_out": self.table(f"{stem}_out.txt", ["y"])}
            if load == LOADS[-1]:
                result["noise_current"] = self.table(f"{stem}_inoise.txt", ["onoise_spectrum"], False)
                result["noise_fb"] = self.table(f"{stem}_fbnoise.txt", ["onoise_spectrum"], False)
            results[load_name] = result
        return results

    # follower into the pass gate: VP for each load, then its gain and feedthrough
    def buffer(self):
        vdd = self.corner.vdd
        body = f"vin vin 0 {vdd}\nvp vp 0 dc 0\n{BIAS_NB}\n" + PASS_CHAIN.format(vout=VOUT_HELD)
        names = [f"vp_{load}" for load in LOAD_NAMES]
        control = [f"dc vp 0 {vdd} 1m", "let io = i(vo)"]
        for load, name in zip(LOADS, names):
            control.append(f"meas dc {name} when io={load}")
            control.append(f'echo "{name} = $&{name}"')
        levels = self.run("buf_dc", "model buf_dc: VP at each load", body, "\n".join(control), names)

        results = {}
        for load, load_name in zip(LOADS, LOAD_NAMES):
            level = levels[f"vp_{load_name}"]
            stem = f"buf_{load_name}"
            control = [f"alter vp dc = {level!r}", "op", echo_lines([("v_g", "v(vg)"), ("i_load", "i(vo)")]),
                       ac_run("vp", f"{stem}_vp.txt", [("gain", "v(vg)"), ("y", "-i(vp)")]),
                       ac_run("vin", f"{stem}_vin.txt", [("gain", "v(vg)"), ("y", "i(vp)")])]
            if load == LOADS[-1]:
                control += ["noise v(vg) vp " + NOISE_SWEEP, "setplot previous",
                            f"wrdata {stem}_noise.txt onoise_spectrum"]
            op = self.run(stem, f"model {stem}: ldo_buf into ldo_pass at {load_name}A", body, "\n".join(control),
                          ["v_g", "i_load"])
            result = {"vp": level, **op,
                      "from_vp": self.table(f"{stem}_vp.txt", ["gain", "y"]),
                      "from_vin": self.table(f"{stem}_vin.txt", ["gain", "y"])}
            if load == LOADS[-1]:
                result["noise"] = self.table(f"{stem}_noise.txt", ["onoise_spectrum"], False)
            results[load_name] = result
        return results

    def amplifier(self, kind, levels):
        """ldo_ea or ldo_pa with VP held at each load's level and the follower and pass device behind it."""
        vdd = self.corner.vdd
        common = f"""
vin vin 0 {vdd}
vfb vfb 0 dc 0.5
vref vref_src 0 0.5
rref vref_src vref 10k
vpx vp 0 dc 0.8
hsense nsense 0 vpx 1
"""
        if kind == "ea":
            block = """
ibias 0 ibias 10u
rbias ibias 0 1meg
vse sink_en 0 0
xdut vin 0 vin ibias vref vfb vout vp pb nb ns sink_en 0 ldo_ea
"""
        else:
            block = BIAS_NB + BIAS_PB + "xdut vin 0 pb vfb vref vp ldo_pa\n"
        body = common + block + PASS_CHAIN.format(vout=VOUT_HELD)
        results = {}
        for load_name in LOAD_NAMES:
            stem = f"{kind}_{load_name}"
            runs = [("vfb", "fb", [("y", "i(vpx)"), ("yin", "-i(vfb)")]),
                    ("vpx", "vp", [("y", "-i(vpx)")]),
                    ("vin", "vin", [("y", "i(vpx)")]),
                    ("vo", "out", [("y", "i(vpx)")])]
            control = [f"alter vpx dc = {levels[load_name]!r}", "op",
                       echo_lines([("i_vp", "i(vpx)"), ("i_load", "i(vo)")])]
            for source, suffix, vectors in runs:
                control.append(ac_run(source, f"{stem}_{suffix}.txt", vectors))
            if load_name == LOAD_NAMES[-1]:
                control += ["noise v(nsense) vfb " + NOISE_SWEEP, "setplot previous",
                            f"wrdata {stem}_noise.txt onoise_spectrum"]
            op = self.run(stem, f"model {stem}: ldo_{kind} with VP held, follower and pass device as load",
                          body, "\n".join(control), ["i_vp", "i_load"])
            result = {**op}
            for _, suffix, vectors in runs:
                result[suffix] = self.table(f"{stem}_{suffix}.txt", [name for name, _ in vectors])
            if load_name == LOAD_NAMES[-1]:
                result["noise"] = self.table(f"{stem}_noise.txt", ["onoise_spectrum"], False)
            results[load_name] = result
        return results

    # whole regulator: supply rejection at 10 mA at each load capacitance, on one operating point
    def chip_psr(self, cloads):
        root = ROOT
        body = f"""
.include {root}/cells/ldo_chip.spice
.include {root}/build/ctrl/ldo_ctrl_reset.nodeset
.include {root}/benches/pins.inc
.include {root}/benches/idle.inc
vin vin 0 {self.corner.vdd} ac 1
ven en_src 0 {self.corner.vdd}
ren en_src en 1k
xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
iload vout 0 10m
cext vout 0 {cloads[0] - 10e-12!r}
"""
        control = ["op", echo_lines([
            ("ctrl_high", "abs(v(xchip.sel0)) + abs(v(xchip.sel1)) + abs(v(xchip.sel2)) + abs(v(xchip.sel3))"
                          " + abs(v(xchip.sink_on)) + abs(v(xchip.sink_en))"),
            ("v_out", "v(vout)"), ("v_p", "v(xchip.xtop.vp)"), ("v_g", "v(xchip.xtop.vg)")])]
        figures = ["ctrl_high", "v_out", "v_p", "v_g"]
        for index, cload in enumerate(cloads):
            control += [f"alter cext = {cload - 10e-12!r}", "ac dec 10 100 10meg", "let vo = v(vout)",
                        f"wrdata chip_psr_{index}.txt vo", "let psr = -db(v(vout))",
                        f"meas ac psr_1k_{index} find psr at=1k", f"meas ac psr_100k_{index} find psr at=100k",
                        echo_lines([(f"psr_1k_{index}_db", f"psr_1k_{index}"),
                                    (f"psr_100k_{index}_db", f"psr_100k_{index}")])]
            figures += [f"psr_1k_{index}_db", f"psr_100k_{index}_db"]
        values = self.run("chip_psr", "model chip_psr: ldo_chip, VIN to VOUT at 10 mA", body, "\n".join(control),
                          figures)
        if values["ctrl_high"] > 0.2:
            raise spice.SimulationError("the controller's operating point has a test output high")
        results = {"v_out": values["v_out"], "v_p": values["v_p"], "v_g": values["v_g"], "curves": []}
        for index, cload in enumerate(cloads):
            results["curves"].append({"cload": cload, "psr_1k": values[f"psr_1k_{index}_db"],
                                      "psr_100k": values[f"psr_100k_{index}_db"],
                                      "vout": self.table(f"chip_psr_{index}.txt", ["vo"])})
        return results
