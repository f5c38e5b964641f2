#!/usr/bin/env python3
"""tester_trim: the VREF2 trim's production procedure through the pins, with VREF2 planted off.

TCLK runs only while frames go out and stops while the chip settles, so that the 80 us wait for
the trim's filter costs no clock edges. The tester reads VOUT in normal mode at code 0, then in
measuring mode at codes 0 and +7. Normal mode's VOUT does not move with the code, so the code at
which the two modes would read the same is found by a straight line through the two measuring-mode
reads. The transistors' own null comes from the parallel amplifier's current into VP in normal
mode at code 0 and, after a last frame, at +7.
"""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import frames  # noqa: E402
import trim_search  # noqa: E402

PERIOD = 250e-9
EDGE = 10e-9
HIGH_CODE = 7

# frames, then the time the chip is left to settle; each read is the last microsecond of a wait
# The first read waits 60 us, since REFT comes out of the soft start a few mV under REF2 (the
# parallel amplifier's gate capacitance against the filter's) and recovers through the filter.
STEPS = [
    ("normal_0", ["idle:36"], 60e-6),
    ("measuring_0", ["trim:0:1", "idle:1"], 10e-6),
    ("measuring_high", [f"trim:{HIGH_CODE}:1", "idle:1"], 80e-6),
    ("normal_high", [f"trim:{HIGH_CODE}:0", "idle:1"], 40e-6),
]


def sources(vdd, start=1e-6):
    """TCLK and TDI as PWL sources, and the read windows by name."""
    clock = [(0.0, 0.0)]
    data = [(0.0, 0.0)]
    windows = {}
    time = start
    level = 0
    for name, items, wait in STEPS:
        stream, _ = frames.build_stream(items)
        for index, bit in enumerate(stream):
            edge = time + index * PERIOD
            if int(bit) != level:
                middle = edge - PERIOD / 2
                data += [(middle - EDGE / 2, level * vdd), (middle + EDGE / 2, int(bit) * vdd)]
                level = int(bit)
            clock += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                      (edge + PERIOD / 2 - EDGE / 2, vdd), (edge + PERIOD / 2 + EDGE / 2, 0.0)]
        time += len(stream) * PERIOD
        windows[name] = (time + wait - 1e-6, time + wait)
        time += wait
    if level:
        raise trim_search.BenchError("the last frame leaves TDI high")

    def pwl(name, node, points):
        text = " ".join(f"{t * 1e9:.3f}n {v:.4g}" for t, v in points)
        return f"{name} {node} 0 pwl({text})"

    return pwl("vtclk", "tclk_src", clock), pwl("vtdi", "tdi_src", data), windows, time


def main():
    header = os.path.abspath(trim_search.setting("header"))
    netlist = os.path.abspath(trim_search.setting("netlist"))
    folder = os.path.abspath(trim_search.setting("dir"))
    vdd = trim_search.number(trim_search.setting("vdd"))
    plant = trim_search.number(trim_search.setting("plant", "17m"))
    os.makedirs(folder, exist_ok=True)

    clock, data, windows, stop = sources(vdd)
    current = trim_search.pa_current(netlist)
    saved = " ".join(re.findall(r"@m\.[^\[]+\[id\]", current))
    deck = f"""* tester_trim: the trim's production procedure through the pins, VREF2 {plant * 1e3:+.1f} mV
.include {header}
.include {netlist}
.param vdd = {vdd}
.include {ROOT}/cells/ldo_chip.spice
.include {ROOT}/benches/pins.inc
.include {ROOT}/benches/load.inc

vin vin 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.51u {vdd})
ren en_src en 1k
{clock}
rtclk tclk_src tclk 1k
{data}
rtdi tdi_src tdi 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
vload lset 0 10
xload vout 0 lset follow_load
cext vout 0 90p

.include {ROOT}/benches/clocked.inc

.control
set num_threads=1
alter vref2 dc = {0.5 + plant}
save v(vout) v(xchip.trim0) v(xchip.trim1) v(xchip.trim2) v(xchip.trim3) v(xchip.trim_meas) {saved}
tran 10n {stop * 1e6:.3f}u 0 3n
let pa_current = {current}
let code_read = (v(xchip.trim0) + 2*v(xchip.trim1) + 4*v(xchip.trim2) - 8*v(xchip.trim3))/{vdd}
let meas_read = v(xchip.trim_meas)/{vdd}
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout) pa_current code_read meas_read
.endc
.end
"""
    trim_search.run_log(folder, "tester_trim", deck, timeout=3600)
    table = np.loadtxt(os.path.join(folder, "wave.txt"), skiprows=1)
    time, vout, pa, code, meas = (table[:, column] for column in range(5))
    reads = window_reads(time, vout, pa, code, meas, windows)
    for name, (mean_vout, mean_current) in reads.items():
        print(f"{name}_vout_v = {mean_vout:.6f}")
        print(f"{name}_pa_current_na = {mean_current:.2f}")
    step_mv, null, true_null = nulls(reads)
    print(f"vout_step_mv = {step_mv:.4f}")
    print(f"null_from_pins = {null:.3f}")
    print(f"null_from_transistors = {true_null:.3f}")
    print(f"code_found = {nearest_code(null)}")
    print(f"code_true = {nearest_code(true_null)}")


EXPECTED = {"normal_0": (0, 0), "measuring_0": (0, 1), "measuring_high": (HIGH_CODE, 1),
            "normal_high": (HIGH_CODE, 0)}


def window_reads(time, vout, pa, code, meas, windows):
    """Mean VOUT (V) and parallel-amplifier current (nA) in each read window, after checking that
    the controller holds the window's code and measuring bit."""
    reads = {}
    for name, (begin, end) in windows.items():
        inside = (time >= begin) & (time <= end)
        if inside.sum() < 2:
            raise trim_search.BenchError(f"no samples in the read window {name}")
        held = (np.median(code[inside]), np.median(meas[inside]))
        if abs(held[0] - EXPECTED[name][0]) > 0.1 or abs(held[1] - EXPECTED[name][1]) > 0.1:
            raise trim_search.BenchError(f"{name}: the controller holds code {held[0]:.2f} and "
                                         f"measuring bit {held[1]:.2f}")
        reads[name] = (float(np.mean(vout[inside])), float(1e9 * np.mean(pa[inside])))
    return reads


def nulls(reads):
    """VOUT's step per code in measuring mode (mV), the code at which measuring mode would read
    normal mode's VOUT, by a straight line through the two measuring-mode reads, and the code at
    which the parallel amplifier's current would be zero, by a line through its two reads."""
    low = reads["measuring_0"][0] - reads["normal_0"][0]
    high = reads["measuring_high"][0] - reads["normal_0"][0]
    if high == low:
        raise trim_search.BenchError("the measuring-mode reads do not move with the code")
    current_low = reads["normal_0"][1]
    current_high = reads["normal_high"][1]
    if current_high == current_low:
        raise trim_search.BenchError("the parallel amplifier's current does not move with the code")
    step_mv = 1e3 * (high - low) / HIGH_CODE
    null = -HIGH_CODE * low / (high - low)
    true_null = -HIGH_CODE * current_low / (current_high - current_low)
    return step_mv, null, true_null


def nearest_code(null):
    return int(np.clip(np.rint(null), -8, 7))


if __name__ == "__main__":
    try:
        main()
    except trim_search.BenchError as error:
        print(f"tester_trim: {error}", file=sys.stderr)
        sys.exit(1)
