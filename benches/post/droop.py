#!/usr/bin/env python3
"""Undershoot and settling of VOUT after the load step of the droop bench.

Usage: droop.py STEP_START_S [RUN_FOLDER]. The step starts at STEP_START_S, as written in the deck.
"""
import os
import sys

from waveform import WaveformError, average, read_wrdata, run_folder, settle_time

SETTLE_BAND_V = 12e-3


def droop(times, vout, step_start):
    window = [value for time, value in zip(times, vout) if step_start - 2e-6 <= time <= step_start]
    if not window:
        raise WaveformError("no point in the 2 us before the step")
    # a VOUT still rising from start-up would give an undershoot that cannot fail
    if max(window) - min(window) > SETTLE_BAND_V:
        raise WaveformError(f"VOUT moved {(max(window) - min(window)) * 1e3:.3g} mV in the 2 us before the step, "
                            "so it had not settled from start-up")
    before = average(times, vout, step_start - 2e-6, step_start)
    after = [value for time, value in zip(times, vout) if time >= step_start]
    if not after:
        raise WaveformError("the run ends before the step")
    final = average(times, vout, times[-1] - 1e-6, times[-1])
    undershoot = before - min(after)
    settled = settle_time(times, vout, final, SETTLE_BAND_V, step_start)
    return undershoot, settled - step_start, before, final


def main(argv):
    if len(argv) < 2:
        print("usage: droop.py STEP_START_S [RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        step_start = float(argv[1])
    except ValueError:
        print(f"error: step start {argv[1]!r} is not a number of seconds", file=sys.stderr)
        return 2
    folder = run_folder(argv, 2)
    if not folder:
        return 2
    try:
        wave = read_wrdata(os.path.join(folder, "wave.txt"), ["time", "v(vout)"])
        undershoot, settle, before, final = droop(wave["time"], wave["v(vout)"], step_start)
    except (OSError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vout_before_v = {before:.5g}")
    print(f"vout_after_v = {final:.5g}")
    print(f"undershoot_mv = {undershoot * 1e3:.4g}")
    print(f"settle_us = {settle * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
