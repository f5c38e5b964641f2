#!/usr/bin/env python3
"""Phase and gain margin from the loop bench's two injections at VFB.

The bench writes Tv = -v(VFBD)/v(VFBA) from a voltage injection and Ti = i(divider)/i(amplifiers)
from a current injection. Tian's combination gives the loop gain with both sides loaded:
T = (Tv Ti - 1) / (Tv + Ti + 2).
"""
import cmath
import math
import os
import sys

from waveform import run_folder


class LoopDataError(Exception):
    pass


def read_loop_file(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise LoopDataError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    if header != ["frequency", "tv", "tv", "ti", "ti"]:
        raise LoopDataError(f"{path}: unexpected columns {header}")
    points = []
    for number, row in enumerate(rows, start=2):
        if len(row) != 5:
            raise LoopDataError(f"{path}:{number}: expected 5 columns, got {len(row)}")
        try:
            freq, tv_re, tv_im, ti_re, ti_im = (float(value) for value in row)
        except ValueError:
            raise LoopDataError(f"{path}:{number}: not a number in {row}") from None
        points.append((freq, complex(tv_re, tv_im), complex(ti_re, ti_im)))
    if len(points) < 2:
        raise LoopDataError(f"{path}: fewer than two frequencies")
    return points


def loop_gain(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase_deg(values):
    phases = []
    previous = None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def interpolate_log(f1, f2, y1, y2, target):
    ratio = (target - y1) / (y2 - y1)
    return math.exp(math.log(f1) + ratio * (math.log(f2) - math.log(f1)))


def margins(freqs, gains):
    """Return (crossover Hz, phase margin deg, gain margin dB) of the loop gain samples."""
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_phase_deg(gains)
    if magnitudes[0] <= 0:
        raise LoopDataError("loop gain is below 0 dB at the lowest frequency")
    if phases[0] < -90 or phases[0] > 90:
        raise LoopDataError(f"loop gain starts at {phases[0]:.1f} deg, so the loop is not negative feedback")

    crossover = None
    for index in range(1, len(freqs)):
        if magnitudes[index - 1] > 0 >= magnitudes[index]:
            crossover = index
            break
    if crossover is None:
        raise LoopDataError("loop gain never falls through 0 dB")
    f_c = interpolate_log(freqs[crossover - 1], freqs[crossover], magnitudes[crossover - 1], magnitudes[crossover], 0.0)
    phase_c = phases[crossover - 1] + (phases[crossover] - phases[crossover - 1]) * (
        math.log(f_c / freqs[crossover - 1]) / math.log(freqs[crossover] / freqs[crossover - 1]))
    phase_margin = 180 + phase_c

    # gain margin at the first -180 deg crossing; none up to the top frequency means
    # the margin is at least the attenuation there
    gain_margin = None
    for index in range(1, len(freqs)):
        if phases[index - 1] > -180 >= phases[index]:
            f_180 = interpolate_log(freqs[index - 1], freqs[index], phases[index - 1], phases[index], -180.0)
            mag = magnitudes[index - 1] + (magnitudes[index] - magnitudes[index - 1]) * (
                math.log(f_180 / freqs[index - 1]) / math.log(freqs[index] / freqs[index - 1]))
            gain_margin = -mag
            break
    if gain_margin is None:
        gain_margin = -magnitudes[-1]
    return f_c, phase_margin, gain_margin


def main(argv):
    folder = run_folder(argv, 1)
    if not folder:
        return 2
    try:
        points = read_loop_file(os.path.join(folder, "loop.txt"))
        freqs = [point[0] for point in points]
        gains = [loop_gain(point[1], point[2]) for point in points]
        f_c, phase_margin, gain_margin = margins(freqs, gains)
    except (OSError, LoopDataError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"fc_mhz = {f_c / 1e6:.4g}")
    print(f"pm_deg = {phase_margin:.4g}")
    print(f"gm_db = {gain_margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
