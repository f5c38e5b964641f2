#!/usr/bin/env python3
"""Judges one run of the system bench against the whole-circuit function.

function_ok is 1 when all of these hold in the run: VOUT within 3 % after EN; a wrong-key frame and
a cut-off frame leave every SEL line and SINK_EN low; a good frame selects channel 0 and ATEST
follows VOUT within 10 mV; the sink steps give a droop between 1 and 80 mV on ATEST; VOUT stays
within 3 % while channels 1 and 2 are selected and at each change of channel; channel 3 reads a
sink current within 25 % of 5 mA; an exit frame leaves every test output low; the trim register
holds its reset code through every test frame, and a trim frame at the end loads code -1 with the
measuring bit low and leaves the test outputs low. The sink read
takes the replica resistor from two forced points on channel 3 less the switch from two on
channel 0, as the production procedure does, and is printed beside the sink's own current.

Usage: system.py FRAMES_FILE [RUN_FOLDER]. Frame times and the TCLK period come from FRAMES_FILE,
the TCLK and TDI sources that scripts/frames.py wrote for the bench. Windows that follow the
controller are counted in TCLK periods: the SEL lines change at a frame's last edge, and the sink
switches SINK_CYCLES periods after it. Windows that wait for analog settling are in seconds.
"""
import os
import sys

from design import VOUT_NOMINAL, VOUT_BAND, SINK_NOMINAL_A, SINK_BAND, SINK_CYCLES
from tester import calibrate, force_windows, sink_read
from waveform import WaveformError, average, read_frames, read_wrdata, run_folder

ATEST_FOLLOW_V = 10e-3
DROOP_RANGE_V = (1e-3, 80e-3)
# ATEST settles on VOUT through the switch in tens of ns once the relay opens
RELEASE_SETTLE_S = 0.25e-6

COLUMNS = ["time", "v(vin)", "v(vout)", "v(atest)", "v(xchip.sel0)", "v(xchip.sel1)",
           "v(xchip.sel2)", "v(xchip.sel3)", "v(xchip.sink_on)", "v(xchip.sink_en)",
           "v(force)", "v(relay)", "iforce", "isink_true", "v(xchip.trim0)", "v(xchip.trim1)",
           "v(xchip.trim2)", "v(xchip.trim3)", "v(xchip.trim_meas)"]
EXPECTED_FRAMES = ["wrongkey", "cut", "good:0:1:1", "good:1:0:1", "good:2:0:1", "good:3:1:1", "exit",
                   "trim:-1:0"]
TRIM_LOADED = -1


def read_frame_times(path):
    """Last-bit time of each frame and the TCLK period, in seconds, from a frames.py file."""
    times, period = read_frames(path)
    if len(times) != len(EXPECTED_FRAMES):
        raise WaveformError(f"{path}: {len(times)} frames, expected {len(EXPECTED_FRAMES)}")
    for (name, _), expected in zip(times, EXPECTED_FRAMES):
        if not name.startswith(expected):
            raise WaveformError(f"{path}: frame {name} where {expected} was expected")
    return [time for _, time in times], period


def window(times, values, start, stop):
    picked = [value for time, value in zip(times, values) if start <= time <= stop]
    if not picked:
        raise WaveformError(f"no samples between {start:g} and {stop:g} s")
    return picked


def edge_after(times, values, level, start, rising=True):
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return times[index]
    raise WaveformError(f"no {'rising' if rising else 'falling'} edge through {level:g} after {start:g} s")


def judge(wave, frames, period):
    t = wave["time"]
    vin = average(t, wave["v(vin)"], t[-1] - 1e-6, t[-1])
    high = 0.5 * vin
    vout = wave["v(vout)"]
    atest = wave["v(atest)"]
    sel = [wave[f"v(xchip.sel{index})"] for index in range(4)]
    sink_on = wave["v(xchip.sink_on)"]
    sink_en = wave["v(xchip.sink_en)"]
    trim = [wave[f"v(xchip.trim{index})"] for index in range(4)]
    trim_meas = wave["v(xchip.trim_meas)"]
    wrong, cut, good0, good1, good2, good3, leave, load = frames
    low_band = VOUT_NOMINAL * (1 - VOUT_BAND)
    high_band = VOUT_NOMINAL * (1 + VOUT_BAND)
    checks = {}
    figures = {}

    # VOUT after EN, before any frame
    vout_start = average(t, vout, wrong - 2.5e-6, wrong - 2e-6)
    figures["vout_start_v"] = vout_start
    checks["vout_start"] = low_band <= vout_start <= high_band

    # wrong key and cut-off frame leave test mode off
    idle_high = max(max(window(t, line, 0, good0 - 0.5e-6)) for line in sel + [sink_en, sink_on])
    figures["idle_test_max_v"] = idle_high
    checks["bad_frames_ignored"] = idle_high < 0.1 * vin

    # SEL levels from 2 to 8 periods after a frame, well ahead of the next frame's last edge
    def selected(line, frame):
        return average(t, line, frame + 2 * period, frame + 8 * period) > high

    # channel 0: the switch alone from the forced points, then ATEST follows VOUT from the relay's
    # release until just before the sink starts
    checks["channel0_selected"] = selected(sel[0], good0)
    step_on = edge_after(t, sink_on, high, good0)
    windows0 = force_windows(wave, good0, step_on)
    switch = calibrate(wave, windows0)[0]
    figures["switch_kohm"] = switch / 1e3
    follow_from, follow_to = windows0[-1][1] + RELEASE_SETTLE_S, good0 + SINK_CYCLES * period - 0.2e-6
    follow = average(t, atest, follow_from, follow_to) - average(t, vout, follow_from, follow_to)
    figures["atest_follow_mv"] = 1e3 * follow
    checks["atest_follows_vout"] = abs(follow) <= ATEST_FOLLOW_V
    step_off = edge_after(t, sink_on, high, step_on, rising=False)
    before = average(t, atest, step_on - 0.5e-6, step_on)
    droop = before - min(window(t, atest, step_on, step_off))
    figures["droop_mv"] = 1e3 * droop
    checks["droop_in_range"] = DROOP_RANGE_V[0] <= droop <= DROOP_RANGE_V[1]

    # channels 1 and 2, from the change away from channel 0 to the change to channel 3
    checks["channel1_selected"] = selected(sel[1], good1)
    checks["channel2_selected"] = selected(sel[2], good2)
    span = window(t, vout, good1 - 0.5e-6, good3 + 1e-6)
    figures["vout_test_min_v"] = min(span)
    figures["vout_test_max_v"] = max(span)
    checks["vout_held_on_channels_1_2"] = low_band <= min(span) and max(span) <= high_band

    # channel 3: the path from the forced points with the sink off, released ahead of the read
    checks["channel3_selected"] = selected(sel[3], good3)
    rep_on = edge_after(t, sink_on, high, good3)
    rep_off = edge_after(t, sink_on, high, rep_on, rising=False)
    path = calibrate(wave, force_windows(wave, good3, rep_on - 1e-6))[0]
    resistor = path - switch
    if resistor <= 0:
        raise WaveformError(f"the switch ({switch:.4g} Ohm) is not less than the path ({path:.4g} Ohm)")
    figures["replica_kohm"] = resistor / 1e3

    # the replica's voltage step gives the sink current
    sink = sink_read(wave, vin, path, resistor, rep_on, rep_off)[0]
    true_sink = average(t, wave["isink_true"], rep_off - 0.5e-6, rep_off)
    if true_sink <= 0:
        raise WaveformError(f"true sink current of {true_sink:.4g} A: the sink is not on")
    figures["sink_read_ma"] = 1e3 * sink
    figures["sink_true_ma"] = 1e3 * true_sink
    figures["sink_error_pct"] = 100 * (sink - true_sink) / true_sink
    checks["sink_in_range"] = abs(sink - SINK_NOMINAL_A) <= SINK_BAND * SINK_NOMINAL_A

    # exit frame clears everything, and the trim frame after it touches no test output
    end_high = max(max(window(t, line, leave + 1e-6, t[-1])) for line in sel + [sink_en, sink_on])
    figures["exit_test_max_v"] = end_high
    checks["exit_clears"] = end_high < 0.1 * vin

    # the trim keeps its reset code through every test frame, then takes the trim frame's code
    held = max(max(window(t, line, 0, load - 0.5 * period)) for line in trim + [trim_meas])
    figures["trim_before_max_v"] = held
    checks["trim_held_at_reset"] = held < 0.1 * vin
    bits = [average(t, line, load + 2 * period, t[-1]) > high for line in trim]
    code = sum(bit << index for index, bit in enumerate(bits)) - (16 if bits[3] else 0)
    figures["trim_code_loaded"] = code
    checks["trim_loaded"] = code == TRIM_LOADED and average(t, trim_meas, load + 2 * period, t[-1]) < 0.1 * vin
    return checks, figures


def main(argv):
    if len(argv) < 2:
        print("usage: system.py FRAMES_FILE [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = run_folder(argv, 2)
    if not folder:
        return 2
    try:
        frames, period = read_frame_times(argv[1])
        wave = read_wrdata(os.path.join(folder, "wave.txt"), COLUMNS)
        checks, figures = judge(wave, frames, period)
    except (OSError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for name, passed in checks.items():
        if not passed:
            print(f"failed check: {name}")
    print(f"function_ok = {int(all(checks.values()))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
