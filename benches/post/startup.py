#!/usr/bin/env python3
"""Start-up time from the EN edge to VOUT settled within 3 % of its final value."""
import os
import sys

from waveform import WaveformError, average, first_crossing, read_wrdata, run_folder, settle_time


def startup_time(times, enable, vout, band=0.03):
    enable_edge = first_crossing(times, enable, 0.5 * max(enable))
    final = average(times, vout, times[-1] - 2e-6, times[-1])
    settled = settle_time(times, vout, final, band * final, enable_edge)
    return settled - enable_edge, final


def main(argv):
    folder = run_folder(argv, 1)
    if not folder:
        return 2
    try:
        wave = read_wrdata(os.path.join(folder, "wave.txt"), ["time", "v(en)", "v(vout)"])
        t_on, final = startup_time(wave["time"], wave["v(en)"], wave["v(vout)"])
    except (OSError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vout_final_v = {final:.5g}")
    print(f"t_on_us = {t_on * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
