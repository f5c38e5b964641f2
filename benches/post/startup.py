#!/usr/bin/env python3
"""Start-up time and peak of VOUT from the startup bench's EN edge or VIN ramp."""
import os
import sys

from design import VOUT_BAND, VOUT_NOMINAL
from waveform import WaveformError, average, first_crossing, read_wrdata, run_folder, settle_time


def levels(times, enable, vout):
    """EN's half-level crossing, VOUT's final level and VOUT's peak from that crossing on."""
    enable_edge = first_crossing(times, enable, 0.5 * max(enable))
    final = average(times, vout, times[-1] - 2e-6, times[-1])
    peak = max(value for time, value in zip(times, vout) if time >= enable_edge)
    return enable_edge, final, peak


def startup_time(times, enable, vout):
    """Time from EN's half level to VOUT settled in the nominal band.

    The band is the specification's, around the nominal VOUT and not the run's own final level, so a
    run that settles anywhere else gives no time (WaveformError).
    """
    enable_edge, _, _ = levels(times, enable, vout)
    return settle_time(times, vout, VOUT_NOMINAL, VOUT_BAND * VOUT_NOMINAL, enable_edge) - enable_edge


def main(argv):
    folder = run_folder(argv, 1)
    if not folder:
        return 2
    try:
        wave = read_wrdata(os.path.join(folder, "wave.txt"), ["time", "v(en)", "v(vout)"])
        times, enable, vout = wave["time"], wave["v(en)"], wave["v(vout)"]
        _, final, peak = levels(times, enable, vout)
        print(f"vout_final_v = {final:.5g}")
        print(f"vout_peak_v = {peak:.5g}")
        t_on = startup_time(times, enable, vout)
    except (OSError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"t_on_us = {t_on * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
