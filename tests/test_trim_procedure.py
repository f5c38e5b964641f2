"""Known-answer tests, on made-up readings, of the trim's search (benches/trim_search.py) and its
pin-level procedure (benches/tester_trim.py): the code each picks, and the readings each refuses."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tester_trim  # noqa: E402
import trim_search  # noqa: E402

STEP = 4.2e-3  # V of VOUT per code in measuring mode, near the trim's step


def made_up_readings(null_pins, null_transistors, vout=1.2, amps_per_code=150.0):
    """(VOUT, nA) by (measuring bit, code): measuring mode's VOUT crosses normal mode's at
    null_pins, the parallel amplifier's current crosses zero at null_transistors."""
    readings = {}
    for code in trim_search.CODES:
        readings[0, code] = (vout, amps_per_code * (code - null_transistors))
        readings[1, code] = (vout + STEP * (code - null_pins), 0.0)
    return readings


@pytest.mark.parametrize("null_pins, null_transistors, found, true", [
    (2.4, 2.6, 2, 3),
    (-7.9, -7.6, -8, -8),
    (0.0, 0.2, 0, 0),
    (6.8, 9.0, 7, 7),  # past the range: the end code
])
def test_search_picks_the_nearest_codes(null_pins, null_transistors, found, true, capsys):
    assert trim_search.choose(made_up_readings(null_pins, null_transistors)) == (found, true)
    assert capsys.readouterr().out.count("parallel amplifier into VP") == 16


def test_search_miss_of_two_steps_is_printed_as_two():
    found, true = trim_search.choose(made_up_readings(-3.0, -1.0))
    assert abs(found - true) == 2


def test_search_refuses_a_missing_code():
    readings = made_up_readings(1.0, 1.0)
    del readings[1, -5]
    with pytest.raises(trim_search.BenchError, match="no reading"):
        trim_search.choose(readings)


def walked(null_pins, null_transistors):
    """The made-up readings at the codes that the search's walk asks for, in its order."""
    known = made_up_readings(null_pins, null_transistors)
    readings = {}
    order = []
    code = trim_search.next_code(readings)
    while code is not None:
        order.append(code)
        readings[0, code] = known[0, code]
        readings[1, code] = known[1, code]
        code = trim_search.next_code(readings)
    return readings, order


@pytest.mark.parametrize("null_pins, null_transistors, found, true", [
    (2.4, 2.6, 2, 3),
    (-4.2, -3.9, -4, -4),
    (-7.9, -7.6, -8, -8),
    (0.0, 0.2, 0, 0),
    (6.8, 9.0, 7, 7),
    (-3.0, -1.0, -3, -1),
])
def test_walk_finds_the_codes_of_the_whole_sweep(null_pins, null_transistors, found, true):
    readings, order = walked(null_pins, null_transistors)
    assert trim_search.choose(readings) == (found, true)
    assert order[0] == 0
    assert len(order) < 16 or abs(null_transistors) > 7


def test_walk_goes_toward_the_nulls_on_either_side():
    assert walked(-4.2, -3.9)[1] == [0, 1, -1, -2, -3, -4, -5]
    assert walked(4.2, 3.9)[1] == [0, 1, 2, 3, 4, 5]


def test_search_refuses_a_walk_that_stopped_short():
    readings, _ = walked(-4.2, -3.9)
    del readings[0, -5], readings[1, -5]
    with pytest.raises(trim_search.BenchError, match="bracket neither"):
        trim_search.choose(readings)


def test_search_refuses_a_gap_in_the_codes():
    readings = made_up_readings(1.0, 1.0)
    del readings[0, -5], readings[1, -5]
    with pytest.raises(trim_search.BenchError, match="gap"):
        trim_search.choose(readings)


def test_register_levels_follow_the_supply(tmp_path, monkeypatch):
    cards = tmp_path / "build" / "ctrl"
    cards.mkdir(parents=True)
    (cards / "ldo_ctrl_trim.nodeset").write_text(
        "* made-up register, VPWR 1.8 V\n"
        ".nodeset v(xchip.xctrl.xa.q)=1.8 v(xchip.xctrl.xa.qb)=0\n"
        ".nodeset v(xchip.xctrl.xb.q)={trim_code == 1 ? 1.8 : 0} "
        "v(xchip.xctrl.xb.qb)={trim_meas == 1 ? 0 : 1.8}\n")
    monkeypatch.setattr(trim_search, "ROOT", str(tmp_path))
    text = trim_search.register_cards(-3, 1, "xchip", 1.6)
    lines = text.splitlines()
    assert lines[1] == ".nodeset v(xchip.xctrl.xa.q)=1.6 v(xchip.xctrl.xa.qb)=0"
    assert lines[2] == (".nodeset v(xchip.xctrl.xb.q)={(-3) == 1 ? 1.6 : 0} "
                        "v(xchip.xctrl.xb.qb)={(1) == 1 ? 0 : 1.6}")


def test_register_without_supply_is_refused(tmp_path, monkeypatch):
    cards = tmp_path / "build" / "ctrl"
    cards.mkdir(parents=True)
    (cards / "ldo_ctrl_trim.nodeset").write_text(".nodeset v(xchip.xctrl.xa.q)=1.8\n")
    monkeypatch.setattr(trim_search, "ROOT", str(tmp_path))
    with pytest.raises(trim_search.BenchError, match="VPWR"):
        trim_search.register_cards(0, 0, "xchip", 1.6)


def test_solved_cards_leave_out_the_register(tmp_path):
    solved = tmp_path / "point.nodeset"
    solved.write_text(".nodeset v(vout)=1.2\n"
                      ".nodeset v(xchip.xtop.vp)=0.71\n"
                      ".nodeset v(xchip.trim2)=1.6\n"
                      ".nodeset v(xchip.xctrl.xtrim_2__reg.a_1_2#)=0\n"
                      ".nodeset v(xchip.xctrl.held)=1.6\n")
    register = ".nodeset v(xchip.xctrl.held)=0\n"
    assert trim_search.solved_cards(str(solved), register, "xchip") == \
        ".nodeset v(xchip.xtop.vp)=0.71\n"


def test_operating_point_is_read_from_its_first_row(tmp_path):
    (tmp_path / "point.raw").write_text(
        "Title: made up\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\n"
        "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\n"
        "\t2\tv(m.xchip.x1.m1#drain)\tvoltage\n\t3\ti(vin)\tcurrent\nValues:\n"
        " 0\t0\n\t1.2\n\t0.3\n\t-0.01\n 1\t1e-9\n\t1.1\n\t0.3\n\t-0.01\n")
    path = trim_search.solved_nodesets(str(tmp_path), "point.raw", "point.nodeset")
    assert open(path).read() == ".nodeset v(vout)=1.2\n"


def made_up_tester_reads(null_pins, null_transistors, vout=1.2):
    """Made-up tester reads (VOUT, nA) along straight lines through the two nulls."""
    high = tester_trim.HIGH_CODE
    return {"normal_0": (vout, -150.0 * null_transistors),
            "measuring_0": (vout - STEP * null_pins, 0.0),
            "measuring_high": (vout + STEP * (high - null_pins), 0.0),
            "normal_high": (vout, 150.0 * (high - null_transistors))}


@pytest.mark.parametrize("null_pins, null_transistors", [(2.4, 2.6), (-4.2, -3.9), (0.0, 0.0)])
def test_tester_nulls_are_the_lines_crossings(null_pins, null_transistors):
    step_mv, null, true_null = tester_trim.nulls(made_up_tester_reads(null_pins, null_transistors))
    assert step_mv == pytest.approx(1e3 * STEP)
    assert null == pytest.approx(null_pins)
    assert true_null == pytest.approx(null_transistors)


def test_tester_clips_to_the_end_codes():
    assert tester_trim.nearest_code(9.3) == 7
    assert tester_trim.nearest_code(-8.6) == -8
    assert tester_trim.nearest_code(-2.5) == -2  # numpy rounds half to even


def test_tester_refuses_flat_reads():
    reads = made_up_tester_reads(1.0, 1.0)
    reads["measuring_high"] = reads["measuring_0"]
    with pytest.raises(trim_search.BenchError, match="do not move"):
        tester_trim.nulls(reads)


def waveform(windows, held):
    """Samples every 100 ns to the last window's end, each window holding held[name]."""
    time = np.arange(0.0, max(end for _, end in windows.values()) + 1e-7, 1e-7)
    code = np.zeros_like(time)
    meas = np.zeros_like(time)
    vout = np.full_like(time, 1.2)
    pa = np.zeros_like(time)
    for name, (begin, end) in windows.items():
        inside = (time >= begin) & (time <= end)
        code[inside], meas[inside] = held[name]
        vout[inside] = 1.2 + 0.001 * held[name][0]
        pa[inside] = 1e-9 * held[name][0]
    return time, vout, pa, code, meas


WINDOWS = {"normal_0": (10e-6, 11e-6), "measuring_0": (20e-6, 21e-6),
           "measuring_high": (40e-6, 41e-6), "normal_high": (50e-6, 51e-6)}


def test_tester_reads_each_window():
    reads = tester_trim.window_reads(*waveform(WINDOWS, tester_trim.EXPECTED), WINDOWS)
    assert reads["measuring_high"][0] == pytest.approx(1.2 + 0.001 * tester_trim.HIGH_CODE)
    assert reads["normal_high"][1] == pytest.approx(tester_trim.HIGH_CODE)


def test_tester_refuses_a_window_at_the_wrong_code():
    held = dict(tester_trim.EXPECTED)
    held["measuring_high"] = (tester_trim.HIGH_CODE - 1, 1)
    with pytest.raises(trim_search.BenchError, match="measuring_high"):
        tester_trim.window_reads(*waveform(WINDOWS, held), WINDOWS)


def test_tester_refuses_an_empty_window():
    windows = dict(WINDOWS)
    windows["normal_high"] = (60e-6, 60.05e-6)
    with pytest.raises(trim_search.BenchError, match="no samples"):
        tester_trim.window_reads(*waveform(WINDOWS, tester_trim.EXPECTED), windows)


def test_solved_cards_take_the_logic_from_the_same_code(tmp_path):
    neighbour = tmp_path / "neighbour.nodeset"
    neighbour.write_text(".nodeset v(xchip.xtop.vp)=0.71\n"
                         ".nodeset v(xchip.xctrl.n18)=0\n"
                         ".nodeset v(xchip.xtop.xtrim.nt0)=1.95\n")
    same_code = tmp_path / "same_code.nodeset"
    same_code.write_text(".nodeset v(xchip.xtop.vp)=0.2\n"
                         ".nodeset v(xchip.xctrl.n18)=1.95\n"
                         ".nodeset v(xchip.xtop.xtrim.nt0)=0\n")
    assert trim_search.solved_cards(str(neighbour), "", "xchip", str(same_code)) == (
        ".nodeset v(xchip.xtop.vp)=0.71\n"
        ".nodeset v(xchip.xctrl.n18)=1.95\n"
        ".nodeset v(xchip.xtop.xtrim.nt0)=0\n")
