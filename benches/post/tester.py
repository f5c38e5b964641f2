#!/usr/bin/env python3
"""Production read of the sink current and the droop through the pins, from the tester bench.

Usage: tester.py FRAMES_FILE [RUN_FOLDER]
"""
import os
import sys

import waveform
from design import VOUT_NOMINAL, SINK_RATIO, SINK_CYCLES
from waveform import WaveformError, average, read_wrdata, run_folder

TESTER_LOAD_OHMS = 10e6
TESTER_LOAD_FARADS = 10e-12
MISS_FRACTION = 0.10
# a channel is taken to be on ATEST when ATEST sits this close to the node's expected level
CHANNEL_BAND_V = 0.1

COLUMNS = ["time", "v(vin)", "v(atest)", "v(force)", "v(relay)", "iforce", "v(vout)", "vrep",
           "isink_true", "irep_true"]
EXPECTED_FRAMES = ["good:3:0:1", "good:3:1:1", "good:0:1:1"]


def read_frames(path):
    """Last-bit times of the three frames and the TCLK period, from a frames.py file."""
    times, period = waveform.read_frames(path)
    if [name for name, _ in times] != EXPECTED_FRAMES:
        raise WaveformError(f"{path}: frames {[name for name, _ in times]}, expected {EXPECTED_FRAMES}")
    return [time for _, time in times], period


def crossings(times, values, level, start, stop):
    """Times of every crossing of level between start and stop, each as (time, rising)."""
    found = []
    for index in range(1, len(times)):
        if not start < times[index] <= stop:
            continue
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level):
            t0, t1 = times[index - 1], times[index]
            found.append((t0 + (t1 - t0) * (level - before) / (after - before), after > before))
    return found


def window(times, values, start, stop):
    picked = [value for time, value in zip(times, values) if start <= time <= stop]
    if not picked:
        raise WaveformError(f"no samples between {start:g} and {stop:g} s")
    return picked


def force_windows(wave, after, before):
    """The two settled force levels as (start, stop) windows, from the tester's relay and force."""
    t = wave["time"]
    edges = crossings(t, wave["v(relay)"], 0.5, after, before)
    if len(edges) != 2 or not edges[0][1] or edges[1][1]:
        raise WaveformError(f"expected one relay closure between {after:g} and {before:g} s, "
                            f"found edges at {[round(time * 1e9) for time, _ in edges]} ns")
    close, release = edges[0][0], edges[1][0]
    first = average(t, wave["v(force)"], close, close + 20e-9)
    second = average(t, wave["v(force)"], release - 20e-9, release)
    if abs(first - second) < 50e-3:
        raise WaveformError("the two force levels are less than 50 mV apart")
    steps = crossings(t, wave["v(force)"], 0.5 * (first + second), close, release)
    if len(steps) != 1:
        raise WaveformError(f"expected one force step inside the relay closure, found {len(steps)}")
    step = steps[0][0]
    guard = 20e-9
    return [(close + 0.6 * (step - close), step - guard),
            (step + 0.6 * (release - step), release - guard)]


def calibrate(wave, windows):
    """Path resistance from the two forced points, and the pin voltages and currents."""
    t = wave["time"]
    volts, amps = [], []
    for start, stop in windows:
        volt = average(t, wave["v(atest)"], start, stop)
        # current out of the pin: into the force and into the tester's own 10 MOhm
        amp = average(t, wave["iforce"], start, stop) + volt / TESTER_LOAD_OHMS
        volts.append(volt)
        amps.append(amp)
    if amps[1] == amps[0]:
        raise WaveformError("the two forced points draw the same current")
    ohms = (volts[0] - volts[1]) / (amps[1] - amps[0])
    if ohms <= 0:
        raise WaveformError(f"the forced points give a path resistance of {ohms:.4g} Ohm")
    return ohms, volts, amps


def sink_read(wave, vin, path, resistor, rise, fall):
    """Sink current from the replica's step on ATEST between the sink's edges, with the step and
    its slope at the end, from the calibrated path and resistor.

    Current into ATEST changes with the step through the tester's own 10 MOhm and 10 pF, and that
    current also crosses the replica resistor, so it is added back. The 10 pF term matters at the
    slow corners, where the step is still moving at the end of its 4 us."""
    t = wave["time"]
    atest = wave["v(atest)"]
    read_off = average(t, atest, rise - 1e-6, rise)
    read_on = average(t, atest, fall - 0.5e-6, fall)
    if abs(read_off - vin) > CHANNEL_BAND_V:
        raise WaveformError(f"ATEST at {read_off:.4g} V with the sink off, not near VIN "
                            f"({vin:.4g} V): channel 3 is not selected")
    step = read_off - read_on
    slope = (average(t, atest, fall - 0.1e-6, fall) - average(t, atest, fall - 0.5e-6, fall - 0.4e-6)) / 0.4e-6
    pin_change = -step / TESTER_LOAD_OHMS + TESTER_LOAD_FARADS * slope
    replica = step / resistor - pin_change * path / resistor
    return SINK_RATIO * replica, step, slope


def judge(wave, frames, period):
    t = wave["time"]
    select3, run3, run0 = frames
    half = SINK_CYCLES * period
    vin = average(t, wave["v(vin)"], select3 - 0.5e-6, select3)
    atest = wave["v(atest)"]
    figures = {}

    # path from VIN to ATEST, forced with channel 3 selected and the sink off
    windows3 = force_windows(wave, select3, run3 + half - 1e-6)
    path, volts, amps = calibrate(wave, windows3)
    figures["replica_path_kohm"] = path / 1e3

    # switch alone, forced around VOUT with channel 0 selected before its sink steps
    on, off = run0 + half, run0 + 2 * half
    if t[-1] < off:
        raise WaveformError(f"the run ends at {t[-1]:g} s, before the sink period on channel 0 ends")
    windows0 = force_windows(wave, run0, on - 0.5e-6)
    switch, _, _ = calibrate(wave, windows0)
    figures["switch_kohm"] = switch / 1e3
    resistor = path - switch
    if resistor <= 0:
        raise WaveformError(f"the switch ({switch:.4g} Ohm) is not less than the path ({path:.4g} Ohm)")
    figures["replica_kohm"] = resistor / 1e3

    # sink read on channel 3, one step with the force released
    rise, fall = run3 + half, run3 + 2 * half
    sink, step, slope = sink_read(wave, vin, path, resistor, rise, fall)
    figures["replica_step_mv"] = 1e3 * step
    figures["replica_slope_mv_per_us"] = 1e-3 * slope
    figures["sink_read_ma"] = 1e3 * sink

    # droop on channel 0
    before = average(t, atest, on - 0.5e-6, on)
    if abs(before - VOUT_NOMINAL) > CHANNEL_BAND_V:
        raise WaveformError(f"ATEST at {before:.4g} V before the sink step, not near "
                            f"{VOUT_NOMINAL} V: channel 0 is not selected")
    figures["droop_mv"] = 1e3 * (before - min(window(t, atest, on, off)))

    # true figures from the transistors and inner nodes
    true_sink = average(t, wave["isink_true"], fall - 0.5e-6, fall)
    true_replica = average(t, wave["irep_true"], fall - 0.5e-6, fall)
    vout = wave["v(vout)"]
    figures["droop_true_mv"] = 1e3 * (average(t, vout, on - 0.5e-6, on) - min(window(t, vout, on, off)))
    figures["sink_true_ma"] = 1e3 * true_sink
    if true_sink <= 0:
        raise WaveformError(f"true sink current of {true_sink:.4g} A: the sink is not on")
    error = (sink - true_sink) / true_sink
    figures["sink_error_pct"] = 100 * error
    figures["replica_ratio_error_pct"] = 100 * (SINK_RATIO * true_replica - true_sink) / true_sink
    vrep = [average(t, wave["vrep"], start, stop) for start, stop in windows3]
    replica_true = (vrep[0] - vrep[1]) / (amps[1] - amps[0])
    figures["replica_true_kohm"] = replica_true / 1e3
    figures["switch_true_kohm"] = (path - replica_true) / 1e3
    figures["sink_miss"] = int(abs(error) > MISS_FRACTION)
    return figures


def main(argv):
    if len(argv) < 2:
        print("usage: tester.py FRAMES_FILE [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = run_folder(argv, 2)
    if not folder:
        return 2
    try:
        frames, period = read_frames(argv[1])
        wave = read_wrdata(os.path.join(folder, "wave.txt"), COLUMNS)
        figures = judge(wave, frames, period)
    except (OSError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if figures["sink_miss"]:
        print(f"miss: sink read {figures['sink_read_ma']:.3f} mA is {figures['sink_error_pct']:+.1f} % "
              f"from the true {figures['sink_true_ma']:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
