"""Reading ngspice wrdata files and frame sources, and timing transients, for the bench post scripts."""


import os
import re
import sys


class WaveformError(Exception):
    pass


def run_folder(argv, position):
    """The run folder from argv[position], else from SIGNOFF_DIR; None after a message."""
    folder = argv[position] if len(argv) > position else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder (give it or set SIGNOFF_DIR)", file=sys.stderr)
    return folder


def read_frames(path):
    """Each frame's item and last-bit time, and the TCLK period, in seconds, from a frames.py file."""
    frames = []
    period = None
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            match = re.match(r"\* frame (\d+) (\S+) last bit at ([0-9.]+)n$", line)
            if match:
                frames.append((match.group(2), float(match.group(3)) * 1e-9))
            match = re.match(r"VTCLK \S+ \S+ PULSE\(.* ([0-9.]+)n\)$", line)
            if match:
                period = float(match.group(1)) * 1e-9
    if not period:
        raise WaveformError(f"{path}: no TCLK source")
    return frames, period


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in {header}")
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}:{number}: {len(row)} columns, expected {len(header)}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {row}") from None
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    return columns


def average(times, values, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    if not times[0] <= start < stop <= times[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = max(times[index - 1], start), min(times[index], stop)
        if t1 <= t0:
            continue
        v0 = value_at(times, values, t0)
        v1 = value_at(times, values, t1)
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            if t1 == t0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)
    raise WaveformError(f"time {time:g} s lies after the run")


def first_crossing(times, values, level, after=0.0):
    """First time after 'after' at which the waveform passes 'level' upwards."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            t0, t1 = times[index - 1], times[index]
            return t0 + (t1 - t0) * (level - values[index - 1]) / (values[index] - values[index - 1])
    raise WaveformError(f"the waveform never rises through {level:g}")


def settle_time(times, values, target, band, after):
    """Time after 'after' from which the waveform stays within target +/- band to the end."""
    if abs(values[-1] - target) > band:
        raise WaveformError(f"the waveform ends at {values[-1]:g}, outside {target:g} +/- {band:g}")
    last_outside = after
    for index in range(len(times)):
        if times[index] >= after and abs(values[index] - target) > band:
            last_outside = times[index]
    if last_outside == after:
        return after
    # the sample after the last one outside is inside: interpolate the entry into the band
    index = times.index(last_outside)
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    edge = target + band if v0 > target else target - band
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0)
