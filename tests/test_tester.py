"""Known-answer tests of the production read (benches/post/tester.py) and its table."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import frames  # noqa: E402
import tester  # noqa: E402
from waveform import WaveformError  # noqa: E402

FRAME_ITEMS = ["idle:12", "good:3:0:1", "good:3:1:1", "idle:24", "good:0:1:1"]
PERIOD = 250e-9
HALF = 16 * PERIOD
VIN = 1.8
LOAD = tester.TESTER_LOAD_OHMS


def write_frames(path, items=FRAME_ITEMS):
    path.write_text(frames.source_text(items, start=2e-6, high="{vdd}"))
    return str(path)


def ramp(time, start, length):
    return min(max((time - start) / length, 0.0), 1.0)


def chip_wave(resistor=40e3, switch=1.5e3, sink=5e-3, true_sink=None, ratio_error=0.0, rate=0.0,
              droop=20e-3, step_sign=1, force_levels=(VIN - 0.05, VIN - 0.4),
              relay=(7.25e-6, 9.25e-6), relay0=(19.75e-6, 22.25e-6), stop=27.75e-6):
    """Pin waveforms of a chip whose replica path is resistor + switch, as the bench writes them.

    The replica carries sink / 500 through the resistor alone, rising by rate (a fraction per
    second) after the edge, and ATEST carries the tester's 10 MOhm and 10 pF. step_sign = -1 makes
    ATEST rise with the sink on. VOUT sits at 1.2 V behind the same switch."""
    select3, run3, run0 = 7.0e-6, 11.25e-6, 19.5e-6
    path = resistor + switch
    true_sink = sink if true_sink is None else true_sink
    settled = run3 + HALF + 1e-6
    columns = {name: [] for name in tester.COLUMNS + ["sink_on"]}
    count = int(round(stop / 10e-9))
    for index in range(count + 1):
        time = index * 10e-9
        closed = ramp(time, relay[0], 20e-9) - ramp(time, relay[1], 20e-9)
        closed += ramp(time, relay0[0], 20e-9) - ramp(time, relay0[1], 20e-9)
        force = force_levels[0] + (force_levels[1] - force_levels[0]) * ramp(time, 8.25e-6, 20e-9)
        if time >= 12e-6:
            force = 1.25 - 0.1 * ramp(time, 21e-6, 20e-9)
        on3 = ramp(time, run3 + HALF, 1e-6) - ramp(time, run3 + 2 * HALF, 1e-6)
        on0 = ramp(time, run0 + HALF, 1e-6) - ramp(time, run0 + 2 * HALF, 1e-6)
        on = on3 if time < run0 else on0
        growth = 1 + rate * max(0.0, time - settled) if time < run0 else 1.0
        replica = step_sign * on * growth * sink / 500
        if time < select3:
            atest, vrep, iforce = 0.15, VIN, 0.0
        elif time < run0:
            if closed > 0.5:
                atest = force
                chip = (VIN - force) / path
                iforce = chip - force / LOAD
                vrep = VIN - resistor * chip
            else:
                # ramp-following solution of the node with the tester's 10 pF
                slope = 0.0
                if on3 == 1 and time >= settled:
                    slope = -resistor * step_sign * rate * sink / 500 / (1 + path / LOAD)
                atest = (VIN - resistor * replica - path * tester.TESTER_LOAD_FARADS * slope) / (1 + path / LOAD)
                iforce = 0.0
                vrep = atest + switch * (atest / LOAD + tester.TESTER_LOAD_FARADS * slope)
        else:
            dip = droop * max(0.0, 1 - abs(time - (run0 + HALF + 1.5e-6)) / 1e-6)
            vout = 1.2 - dip
            if closed > 0.5:
                atest = force
                iforce = (vout - force) / switch - force / LOAD
            else:
                atest, iforce = vout, 0.0
            vrep = VIN
        vout = 1.2 - droop * max(0.0, 1 - abs(time - (run0 + HALF + 1.5e-6)) / 1e-6)
        values = {"time": time, "v(vin)": VIN, "v(atest)": atest, "v(force)": force,
                  "v(relay)": closed, "iforce": iforce, "v(vout)": vout, "vrep": vrep,
                  "sink_on": on, "isink_true": true_sink * on * growth,
                  "irep_true": (1 + ratio_error) * true_sink * on * growth / 500}
        for name, value in values.items():
            columns[name].append(value)
    return columns


def write_wave(folder, columns):
    names = list(columns)
    lines = [" " + " ".join(names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" " + " ".join(f"{value:.10e}" for value in row))
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")


def judge(tmp_path, **chip):
    frame_times, period = tester.read_frames(write_frames(tmp_path / "frames.sp"))
    return tester.judge(chip_wave(**chip), frame_times, period)


# reads with a known answer

def test_calibration_finds_the_path_and_the_switch(tmp_path):
    figures = judge(tmp_path, resistor=33e3, switch=1.5e3)
    assert figures["replica_path_kohm"] == pytest.approx(34.5, rel=1e-3)
    assert figures["switch_kohm"] == pytest.approx(1.5, rel=1e-3)
    assert figures["replica_kohm"] == pytest.approx(33.0, rel=1e-3)
    assert figures["replica_true_kohm"] == pytest.approx(33.0, rel=1e-3)
    assert figures["switch_true_kohm"] == pytest.approx(1.5, rel=1e-2)


def test_sink_read_with_the_measured_resistance(tmp_path):
    for resistor, switch, sink in ((33e3, 1e3, 3.2e-3), (47e3, 2.5e3, 5e-3)):
        figures = judge(tmp_path, resistor=resistor, switch=switch, sink=sink)
        assert figures["sink_read_ma"] == pytest.approx(1e3 * sink, rel=2e-3)
        assert figures["sink_error_pct"] == pytest.approx(0.0, abs=0.2)
        assert figures["sink_miss"] == 0


def test_step_still_moving_is_read_with_the_pin_capacitance(tmp_path):
    # 12.5 %/us through 40 kOhm and 10 pF would read 5 % low without the 10 pF term
    figures = judge(tmp_path, rate=0.125e6)
    assert figures["replica_slope_mv_per_us"] < -40
    assert figures["sink_error_pct"] == pytest.approx(0.0, abs=0.3)
    assert figures["sink_true_ma"] == pytest.approx(5.0 * (1 + 0.125 * 2.75), rel=2e-3)


def test_replica_ratio_error_from_the_transistors(tmp_path):
    figures = judge(tmp_path, ratio_error=-0.03)
    assert figures["replica_ratio_error_pct"] == pytest.approx(-3.0, abs=0.05)


def test_read_against_true_current_is_a_miss_beyond_ten_percent(tmp_path):
    low = judge(tmp_path, sink=4.4e-3, true_sink=5e-3)
    assert low["sink_error_pct"] == pytest.approx(-12.0, abs=0.2)
    assert low["sink_miss"] == 1
    high = judge(tmp_path, sink=5e-3, true_sink=4.4e-3)
    assert high["sink_error_pct"] == pytest.approx(13.64, abs=0.2)
    assert high["sink_miss"] == 1
    near = judge(tmp_path, sink=4.6e-3, true_sink=5e-3)
    assert near["sink_miss"] == 0


def test_swapped_step_reads_negative(tmp_path):
    figures = judge(tmp_path, step_sign=-1)
    assert figures["sink_read_ma"] == pytest.approx(-5.0, rel=2e-3)
    assert figures["sink_miss"] == 1


def test_droop_on_channel_zero(tmp_path):
    figures = judge(tmp_path, droop=20e-3)
    assert figures["droop_mv"] == pytest.approx(20.0, abs=0.2)
    assert figures["droop_true_mv"] == pytest.approx(20.0, abs=0.2)


def test_force_levels_in_either_order(tmp_path):
    figures = judge(tmp_path, force_levels=(VIN - 0.4, VIN - 0.05))
    assert figures["replica_path_kohm"] == pytest.approx(41.5, rel=1e-3)
    assert figures["replica_kohm"] == pytest.approx(40.0, rel=1e-3)


# missing and garbled input

def test_relay_that_never_closes_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="relay"):
        judge(tmp_path, relay=(30e-6, 31e-6))


def test_relay_open_into_the_read_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="relay"):
        judge(tmp_path, relay=(7.25e-6, 15e-6))
    with pytest.raises(WaveformError, match="relay"):
        judge(tmp_path, relay0=(19.75e-6, 23.4e-6))


def test_switch_not_less_than_the_path_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="switch"):
        judge(tmp_path, resistor=-1e3, switch=2e3)


def test_force_without_two_levels_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="force levels"):
        judge(tmp_path, force_levels=(VIN - 0.2, VIN - 0.2))


def test_run_cut_short_is_refused(tmp_path):
    with pytest.raises(WaveformError):
        judge(tmp_path, stop=25e-6)


def test_channel_not_selected_is_refused(tmp_path):
    frame_times, period = tester.read_frames(write_frames(tmp_path / "frames.sp"))
    wave = chip_wave()
    wave["v(atest)"] = [atest if closed > 0.5 else 0.15
                        for atest, closed in zip(wave["v(atest)"], wave["v(relay)"])]
    with pytest.raises(WaveformError, match="channel 3"):
        tester.judge(wave, frame_times, period)


def test_wrong_frame_list_is_refused(tmp_path):
    path = write_frames(tmp_path / "frames.sp", ["idle:12", "good:3:1:1", "good:0:1:1"])
    with pytest.raises(WaveformError, match="frames"):
        tester.read_frames(path)


def test_script_exit_codes(tmp_path):
    script = os.path.join(ROOT, "benches", "post", "tester.py")
    frames_file = write_frames(tmp_path / "frames.sp")
    missing = subprocess.run([sys.executable, script, frames_file, str(tmp_path)],
                             capture_output=True, text=True)
    assert missing.returncode != 0

    write_wave(tmp_path, chip_wave())
    good = subprocess.run([sys.executable, script, frames_file, str(tmp_path)],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "sink_read_ma = 5" in good.stdout

    text = (tmp_path / "wave.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(text) + "\n")
    garbled = subprocess.run([sys.executable, script, frames_file, str(tmp_path)],
                             capture_output=True, text=True)
    assert garbled.returncode != 0


def test_miss_is_printed_and_exits_zero(tmp_path):
    script = os.path.join(ROOT, "benches", "post", "tester.py")
    frames_file = write_frames(tmp_path / "frames.sp")
    write_wave(tmp_path, chip_wave(sink=4e-3, true_sink=5e-3))
    result = subprocess.run([sys.executable, script, frames_file, str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "sink_miss = 1" in result.stdout
    assert "miss: sink read 4.000 mA is -20.0 %" in result.stdout


# table over corners

def write_post_log(root, corner, **changes):
    figures = {"replica_path_kohm": 41.565, "switch_kohm": 2.2332, "replica_kohm": 39.332,
               "replica_step_mv": 371.83, "sink_read_ma": 4.4915, "droop_mv": 26.049,
               "droop_true_mv": 26.329, "sink_true_ma": 4.653, "sink_error_pct": -3.4705,
               "replica_ratio_error_pct": 1.2234, "replica_true_kohm": 40.106,
               "switch_true_kohm": 1.4594, "sink_miss": 0}
    figures.update(changes)
    folder = root / corner / "spec" / "tester" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return str(root / corner)


def run_table(*folders):
    script = os.path.join(ROOT, "scripts", "tester_table.py")
    return subprocess.run([sys.executable, script, *folders], capture_output=True, text=True)


def test_table_rows_and_misses(tmp_path):
    good = write_post_log(tmp_path, "tt")
    miss = write_post_log(tmp_path, "ss_cold", sink_read_ma=3.9, sink_error_pct=-16.2, sink_miss=1)
    result = run_table(good, miss)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[2].startswith("| tt | 26.0 | 4.492 | 4.653 | -3.5 | 39.33 / 40.11 | 2.23 / 1.46 |")
    assert lines[2].endswith("| within 10 % |")
    assert lines[3].startswith("| ss_cold |") and lines[3].endswith("| MISS |")
    assert "miss at ss_cold" in result.stdout and "miss at tt" not in result.stdout


def test_table_fails_on_missing_and_garbled(tmp_path):
    assert run_table(str(tmp_path / "tt")).returncode != 0
    short = write_post_log(tmp_path, "ss_hot")
    log = tmp_path / "ss_hot" / "spec" / "tester" / "ss_hot" / "post.log"
    log.write_text(log.read_text().replace("sink_true_ma = 4.653\n", ""))
    assert run_table(short).returncode != 0
    garbled = write_post_log(tmp_path, "ff_hot", droop_mv="nan?")
    assert run_table(garbled).returncode != 0


# trim table over corners

def write_trim_log(root, corner, plant, **changes):
    figures = {"code_found": -4, "code_true": -4, "null_from_pins": -3.71,
               "null_from_transistors": -3.64, "vout_step_mv": 10.95}
    figures.update(changes)
    folder = root / "trim" / corner / "spec" / "tester_trim" / f"{corner}_plant_{plant}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return str(root / "trim" / corner)


def test_trim_table_rows_and_misses(tmp_path):
    good = write_trim_log(tmp_path, "tt", "17m")
    write_trim_log(tmp_path, "tt", "-17m", code_found=4, code_true=3, null_from_pins=3.6,
                   null_from_transistors=3.4)
    miss = write_trim_log(tmp_path, "ss_hot", "17m", code_found=-1, code_true=-4)
    result = run_table("--trim", good, miss)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("| ")]
    assert lines[1] == "| tt | -17m | +4 | +3 | +3.60 / +3.40 | 10.95 | within one step |"
    assert lines[2].startswith("| tt | 17m | -4 | -4 |")
    assert lines[3].startswith("| ss_hot | 17m | -1 | -4 |") and lines[3].endswith("| MISS |")
    assert "miss at ss_hot with VREF2 17m" in result.stdout and "miss at tt" not in result.stdout


def test_trim_table_fails_on_missing_and_garbled(tmp_path):
    empty = tmp_path / "trim" / "tt" / "spec" / "tester_trim"
    empty.mkdir(parents=True)
    assert run_table("--trim", str(tmp_path / "trim" / "tt")).returncode != 0
    garbled = write_trim_log(tmp_path, "ff_hot", "17m", code_found="x")
    assert run_table("--trim", garbled).returncode != 0
    short = write_trim_log(tmp_path, "ss_cold", "17m")
    log = tmp_path / "trim" / "ss_cold" / "spec" / "tester_trim" / "ss_cold_plant_17m" / "command.log"
    log.write_text(log.read_text().replace("code_true = -4\n", ""))
    assert run_table("--trim", short).returncode != 0
