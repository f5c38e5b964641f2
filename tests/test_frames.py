"""Tests of scripts/frames.py with known edge times."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("frames", ROOT / "scripts" / "frames.py")
frames = importlib.util.module_from_spec(spec)
spec.loader.exec_module(frames)


def pwl_points(text):
    body = text.split("PWL(", 1)[1]
    values = re.findall(r"^\+ (\S+) (\S+)$", body, re.MULTILINE)
    return [(frames.parse_time(time), float(level)) for time, level in values]


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_exit_frame_edges():
    text = frames.source_text(["exit"], period=250e-9, edge=10e-9, start=1e-6)

    # eight idle bits, then 1 1010 00 0 0 from bit 8 on: TDI rises for bits 8 and 11 and falls for
    # bits 10 and 12, each ramp centred half a period before its rising TCLK edge
    body = text.split("PWL(", 1)[1]
    assert re.findall(r"^\+ (\S+) (\S+)$", body, re.MULTILINE) == [
        ("0", "0"),
        ("2870n", "0"), ("2880n", "1.8"),
        ("3370n", "1.8"), ("3380n", "0"),
        ("3620n", "0"), ("3630n", "1.8"),
        ("3870n", "1.8"), ("3880n", "0"),
    ]
    assert "VTCLK tclk_src 0 PULSE(0 1.8 995n 10n 10n 115n 250n)" in text
    assert "* frame 1 exit last bit at 5000n" in text
    assert ".param frame1_last=5000n" in text


def test_frame_times_as_parameters():
    text = frames.source_text(["idle:4", "good:3:1:1", "exit"], period=250e-9, start=1e-6)
    # the first frame follows eight zeros, the exit frame another eight
    assert re.findall(r"^\.param (\S+)=(\S+)$", text, re.MULTILINE) == [
        ("frame1_last", "5000n"), ("frame2_last", "9250n")]


def test_tdi_sampled_on_rising_edges():
    items = ["good:2:1:1", "idle:3", "wrongkey:0110:3:0:1", "cut:6", "bits:1", "exit",
             "trim:-3:1", "trimwrongkey:1001", "trimcut:8:5:0"]
    period, start = 250e-9, 2e-6
    text = frames.source_text(items, period=period, edge=10e-9, start=start)
    stream, _ = frames.build_stream(items)
    points = pwl_points(text)

    # TDI settled from 100 ns before each rising edge to 100 ns after it
    for index, bit in enumerate(stream):
        edge = start + index * period
        for time in (edge - 100e-9, edge, edge + 100e-9):
            assert level_at(points, time) == pytest.approx(1.8 * int(bit), abs=1e-9)


def test_frame_bits_and_gaps():
    stream, last = frames.build_stream(["good:2:1:1", "idle:8", "exit", "cut:5"])
    good = "1" + "1010" + "10" + "1" + "1"
    exit_frame = "1" + "1010" + "00" + "0" + "0"
    # eight zeros ahead of the first frame, none added after idle:8, three added after the exit
    # frame's five trailing zeros, and the cut frame completed by zeros
    assert stream == "0" * 8 + good + "0" * 8 + exit_frame + "0" * 3 + "11010" + "0" * 4
    assert last == [("good:2:1:1", 16), ("exit", 33), ("cut:5", 45)]


def test_wrongkey_defaults_to_test_mode_on():
    assert frames.parse_item("wrongkey:0110") == ("1" + "0110" + "00" + "0" + "1", 9)


@pytest.mark.parametrize("code, pattern", [(-8, "1000"), (-5, "1011"), (-1, "1111"), (0, "0000"),
                                           (1, "0001"), (6, "0110"), (7, "0111")])
def test_trim_frame_bits(code, pattern):
    # start, key 0101, the code in two's complement MSB first, measuring bit, stop bit
    assert frames.parse_item(f"trim:{code}:1") == ("1" + "0101" + pattern + "1" + "1", 11)
    assert frames.parse_item(f"trim:{code}:0") == ("1" + "0101" + pattern + "0" + "1", 11)


def test_every_trim_code_round_trips():
    for code in range(-8, 8):
        bits, _ = frames.parse_item(f"trim:{code}:0")
        value = int(bits[5:9], 2)
        assert value - 16 * (value >= 8) == code


def test_trim_wrong_key_and_cut_frames():
    assert frames.parse_item("trimwrongkey:0100") == ("1" + "0100" + "1111" + "1" + "1", 11)
    assert frames.parse_item("trimwrongkey:1101:3:0") == ("1" + "1101" + "0011" + "0" + "1", 11)
    assert frames.parse_item("trimcut:10") == ("1" + "0101" + "1111" + "1", 11)
    assert frames.parse_item("trimcut:7:-6:0") == ("1" + "0101" + "10", 11)
    assert frames.parse_item("trimcut:1") == ("1", 11)


def test_trim_frame_last_bits_and_gaps():
    stream, last = frames.build_stream(["trim:-6:1", "trimcut:6", "exit", "trimwrongkey:0001:2:0"])
    trim = "1" + "0101" + "1010" + "1" + "1"
    exit_frame = "1" + "1010" + "00" + "0" + "0"
    # The trim frame ends on its stop bit. The cut trim frame's last bit is the stop bit's place,
    # which the zeros ahead of the exit frame fill.
    assert stream == ("0" * 8 + trim + "0" * 8 + "101011" + "0" * 8 + exit_frame + "0" * 3
                      + "1" + "0001" + "0010" + "0" + "1")
    assert last == [("trim:-6:1", 18), ("trimcut:6", 37), ("exit", 49),
                    ("trimwrongkey:0001:2:0", 63)]


def test_trim_frame_times_as_parameters():
    text = frames.source_text(["idle:4", "trim:7:1", "trimcut:3"], period=250e-9, start=1e-6)
    # the trim frame's stop bit is bit 18, and the cut frame's place of a stop bit is bit 37
    assert re.findall(r"^\.param (\S+)=(\S+)$", text, re.MULTILINE) == [
        ("frame1_last", "5500n"), ("frame2_last", "10250n")]


@pytest.mark.parametrize("item", ["good:4:0:1", "good:1:1", "wrongkey:1010", "wrongkey:0101",
                                  "wrongkey:011", "cut:9", "cut:0", "idle:-1", "bits:12", "start",
                                  "trim:8:0", "trim:-9:0", "trim:1", "trim:1:2", "trim:+1:0",
                                  "trim:1:1:1", "trimwrongkey:0101", "trimwrongkey:1010",
                                  "trimwrongkey:01", "trimwrongkey:0100:1", "trimcut:11",
                                  "trimcut:0", "trimcut:4:8:0", "trimcut"])
def test_wrong_item_fails(item):
    with pytest.raises(frames.FrameError):
        frames.parse_item(item)


def test_wrong_arguments_fail(capsys):
    assert frames.main(["--period", "fast", "exit"]) == 2
    assert "not a time" in capsys.readouterr().err
    assert frames.main(["--edge", "150n", "exit"]) == 2
    assert frames.main(["--start", "100n", "exit"]) == 2
    assert frames.main(["good:1:1:1", "nokey:0110"]) == 2
    assert "unknown item" in capsys.readouterr().err


def test_time_parsing():
    assert frames.parse_time("250n") == pytest.approx(250e-9)
    assert frames.parse_time("2u") == pytest.approx(2e-6)
    assert frames.parse_time("1.5e-6") == pytest.approx(1.5e-6)
    assert frames.spice_time(1.2345678e-6) == "1234.568n"
