#!/usr/bin/env python3
"""ngspice TCLK and TDI sources for a list of test-controller frames.

Items, in order on the wire:
  good:CH:RUN:TEST      test frame with channel CH (0 to 3), sink-run and test-mode bits
  exit                  good:0:0:0
  wrongkey:KEY[:CH:RUN:TEST]   test frame with a wrong 4-bit key (MSB first), by default 0:0:1
  cut:N[:CH:RUN:TEST]   the first N bits (1 to 8) of a test frame, by default 0:0:1
  trim:CODE:MEAS        trim frame with code CODE (-8 to 7) and measuring bit MEAS (0 or 1)
  trimwrongkey:KEY[:CODE:MEAS]   trim frame with a wrong 4-bit key, by default -1:1
  trimcut:N[:CODE:MEAS]   the first N bits (1 to 10) of a trim frame, by default -1:1
  idle:N                N zeros
  bits:B...             raw bits, for stray edges

The test key is 1010 and the trim key 0101, and a wrong key is neither. A test frame takes 9 bits
and a trim frame 11, the last its stop bit. Zeros are added ahead of
each frame item so that its start bit follows at least --gap zeros. Each frame's last-bit time is
also written as .param frameN_last (N from 1), for bench sources that must follow the frames.
"""

import argparse
import re
import sys

KEY = "1010"
TRIM_KEY = "0101"
FRAME_BITS = 9
TRIM_BITS = 11

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FrameError(ValueError):
    pass


def parse_time(text):
    """SPICE-style time such as 250n, 2u or 1e-6, in seconds."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)s?", text.strip())
    if not match:
        raise FrameError(f"'{text}' is not a time")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice_time(seconds):
    """Time in ns, rounded to 1 ps."""
    return f"{round(seconds * 1e12) / 1000:.12g}n"


def parse_level(text):
    """A number, or a brace expression that ngspice evaluates (for example {vdd})."""
    text = text.strip()
    if re.fullmatch(r"\{[A-Za-z0-9_.+\-*/() ]+\}", text):
        return text
    try:
        return f"{float(text):g}"
    except ValueError as error:
        raise FrameError(f"'{text}' is not a level") from error


def frame_bits(key, channel, run, test):
    return "1" + key + format(channel, "02b") + str(run) + str(test)


def trim_bits(key, code, meas):
    return "1" + key + format(code & 0xF, "04b") + str(meas) + "1"


def _integer(text, low, high, what, item):
    if not re.fullmatch(r"-?[0-9]+", text) or not low <= int(text) <= high:
        raise FrameError(f"{item}: {what} must be an integer from {low} to {high}")
    return int(text)


def _fields(fields, item):
    """CH, RUN and TEST from the rest of an item, 0:0:1 when absent."""
    if not fields:
        return 0, 0, 1
    if len(fields) != 3:
        raise FrameError(f"{item}: expected CH:RUN:TEST")
    return (_integer(fields[0], 0, 3, "the channel", item),
            _integer(fields[1], 0, 1, "sink-run", item),
            _integer(fields[2], 0, 1, "test mode", item))


def _trim_fields(fields, item):
    """CODE and MEAS from the rest of an item, -1:1 when absent."""
    if not fields:
        return -1, 1
    if len(fields) != 2:
        raise FrameError(f"{item}: expected CODE:MEAS")
    return (_integer(fields[0], -8, 7, "the code", item),
            _integer(fields[1], 0, 1, "the measuring bit", item))


def parse_item(item):
    """One item as (bits, span), span being the bits a frame takes on the wire and 0 for others."""
    kind, *fields = item.split(":")
    if kind == "good":
        if len(fields) != 3:
            raise FrameError(f"{item}: expected good:CH:RUN:TEST")
        return frame_bits(KEY, *_fields(fields, item)), FRAME_BITS
    if kind == "exit":
        if fields:
            raise FrameError(f"{item}: exit takes no fields")
        return frame_bits(KEY, 0, 0, 0), FRAME_BITS
    if kind == "wrongkey":
        if not fields or not re.fullmatch(r"[01]{4}", fields[0]):
            raise FrameError(f"{item}: expected a 4-bit key such as wrongkey:0110")
        if fields[0] in (KEY, TRIM_KEY):
            raise FrameError(f"{item}: {fields[0]} is the key of a test or trim frame")
        return frame_bits(fields[0], *_fields(fields[1:], item)), FRAME_BITS
    if kind == "cut":
        if not fields:
            raise FrameError(f"{item}: expected cut:N")
        length = _integer(fields[0], 1, FRAME_BITS - 1, "the length", item)
        return frame_bits(KEY, *_fields(fields[1:], item))[:length], FRAME_BITS
    if kind == "trim":
        if len(fields) != 2:
            raise FrameError(f"{item}: expected trim:CODE:MEAS")
        return trim_bits(TRIM_KEY, *_trim_fields(fields, item)), TRIM_BITS
    if kind == "trimwrongkey":
        if not fields or not re.fullmatch(r"[01]{4}", fields[0]):
            raise FrameError(f"{item}: expected a 4-bit key such as trimwrongkey:0100")
        if fields[0] in (KEY, TRIM_KEY):
            raise FrameError(f"{item}: {fields[0]} is the key of a test or trim frame")
        return trim_bits(fields[0], *_trim_fields(fields[1:], item)), TRIM_BITS
    if kind == "trimcut":
        if not fields:
            raise FrameError(f"{item}: expected trimcut:N")
        length = _integer(fields[0], 1, TRIM_BITS - 1, "the length", item)
        return trim_bits(TRIM_KEY, *_trim_fields(fields[1:], item))[:length], TRIM_BITS
    if kind == "idle":
        if len(fields) != 1:
            raise FrameError(f"{item}: expected idle:N")
        return "0" * _integer(fields[0], 0, 100000, "the count", item), 0
    if kind == "bits":
        if len(fields) != 1 or not re.fullmatch(r"[01]+", fields[0]):
            raise FrameError(f"{item}: expected bits: followed by 0s and 1s")
        return fields[0], 0
    raise FrameError(f"unknown item '{item}'")


def build_stream(items, gap=8):
    """The bit stream and, for each frame item, its name and the index of its last bit.

    A cut-off frame's last bit is the one the idle zeros complete, eight bits after the start of a
    test frame and ten after that of a trim frame."""
    stream = ""
    frames = []
    for item in items:
        bits, span = parse_item(item)
        if span:
            zeros = len(stream) - len(stream.rstrip("0"))
            stream += "0" * max(0, gap - zeros)
            frames.append((item, len(stream) + span - 1))
        stream += bits
    if frames:
        stream += "0" * max(0, frames[-1][1] + 1 - len(stream))
    return stream, frames


def source_text(items, period=250e-9, edge=10e-9, start=2e-6, high="1.8", gap=8,
                tclk_node="tclk_src", tdi_node="tdi_src"):
    """TCLK as PULSE and TDI as PWL, with comments that give each frame's last sampling edge.

    Times are at 50 % of each ramp. Rising TCLK edge k is at start + k * period and samples bit k,
    and TDI moves to bit k half a period before it."""
    if not 0 < edge < period / 2:
        raise FrameError("the edge must be positive and shorter than half the period")
    if start - period / 2 < edge:
        raise FrameError("the first rising edge must come at least half a period plus an edge "
                         "after time zero")
    if gap < 0:
        raise FrameError("the gap must not be negative")
    high = parse_level(str(high))
    stream, frames = build_stream(items, gap)

    lines = [f"* TCLK and TDI from frames.py: {' '.join(items)}"]
    for number, (item, last) in enumerate(frames, 1):
        lines.append(f"* frame {number} {item} last bit at {spice_time(start + last * period)}")
    lines += [f".param frame{number}_last={spice_time(start + last * period)}"
              for number, (_, last) in enumerate(frames, 1)]
    lines.append(f"* stream of {len(stream)} bits, last edge at "
                 f"{spice_time(start + (len(stream) - 1) * period)}")

    lines.append(f"VTCLK {tclk_node} 0 PULSE(0 {high} {spice_time(start - edge / 2)} "
                 f"{spice_time(edge)} {spice_time(edge)} {spice_time(period / 2 - edge)} "
                 f"{spice_time(period)})")

    points = [("0", "0")]
    level = "0"
    for index, bit in enumerate(stream):
        if bit != level:
            middle = start + index * period - period / 2
            old, new = (("0", high) if bit == "1" else (high, "0"))
            points.append((spice_time(middle - edge / 2), old))
            points.append((spice_time(middle + edge / 2), new))
            level = bit
    lines.append(f"VTDI {tdi_node} 0 PWL(")
    lines += [f"+ {time} {value}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("items", nargs="+")
    parser.add_argument("--period", default="250n", help="TCLK period (default 250n)")
    parser.add_argument("--edge", default="10n", help="rise and fall time (default 10n)")
    parser.add_argument("--start", default="2u", help="first rising TCLK edge (default 2u)")
    parser.add_argument("--high", default="1.8", help="high level, a number or {expression}")
    parser.add_argument("--gap", type=int, default=8, help="least zeros ahead of a frame")
    parser.add_argument("--tclk-node", default="tclk_src")
    parser.add_argument("--tdi-node", default="tdi_src")
    parser.add_argument("-o", "--output", help="file to write (default: standard output)")
    args = parser.parse_args(argv)

    try:
        text = source_text(args.items, parse_time(args.period), parse_time(args.edge),
                           parse_time(args.start), args.high, args.gap, args.tclk_node,
                           args.tdi_node)
    except FrameError as error:
        print(f"frames: error: {error}", file=sys.stderr)
        return 2

    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
