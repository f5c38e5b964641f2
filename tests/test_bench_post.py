"""Known-answer tests of the bench post scripts."""
import cmath
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post")
sys.path.insert(0, POST)

import droop  # noqa: E402
import loop_margin  # noqa: E402
import startup  # noqa: E402
import system  # noqa: E402
import tester  # noqa: E402
from waveform import WaveformError, average, read_wrdata, settle_time  # noqa: E402


# loop margin

def two_pole_loop(freq, gain=1000.0, pole1=1e3, pole2=2e6):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def split_loop(true_gain, z_amp=1.0, z_out=0.3):
    """Tv and Ti of a loop whose forward gain H drives Zo into an amplifier input Za.

    With T = H Za / (Za + Zo): Tv = H + Zo/Za and Ti = (1 + H) Za / Zo.
    """
    forward = true_gain * (z_amp + z_out) / z_amp
    return forward + z_out / z_amp, (1 + forward) * z_amp / z_out


def write_loop_file(path, freqs, transfer):
    with open(path, "w") as handle:
        handle.write(" frequency tv tv ti ti\n")
        for freq in freqs:
            tv, ti = split_loop(transfer(freq))
            handle.write(f" {freq:.10e} {tv.real:.10e} {tv.imag:.10e} {ti.real:.10e} {ti.imag:.10e}\n")


def log_sweep(start, stop, per_decade=200):
    count = int(per_decade * math.log10(stop / start)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def analytic_two_pole(gain=1000.0, pole1=1e3, pole2=2e6):
    # crossover where |T| = 1, found by bisection on the exact magnitude
    low, high = pole1, 1e10
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(two_pole_loop(mid, gain, pole1, pole2)) > 1:
            low = mid
        else:
            high = mid
    phase = math.degrees(cmath.phase(two_pole_loop(low, gain, pole1, pole2)))
    return low, 180 + phase


def test_tian_combination_recovers_loop_gain():
    for freq in (1e2, 1e5, 3e7):
        true_gain = two_pole_loop(freq)
        tv, ti = split_loop(true_gain)
        assert abs(loop_margin.loop_gain(tv, ti) - true_gain) < 1e-9 * abs(true_gain)


def test_two_pole_margin(tmp_path):
    write_loop_file(tmp_path / "loop.txt", log_sweep(10, 1e9), two_pole_loop)
    points = loop_margin.read_loop_file(str(tmp_path / "loop.txt"))
    gains = [loop_margin.loop_gain(tv, ti) for _, tv, ti in points]
    f_c, phase_margin, gain_margin = loop_margin.margins([p[0] for p in points], gains)
    expected_fc, expected_pm = analytic_two_pole()
    assert f_c == pytest.approx(expected_fc, rel=0.01)
    assert phase_margin == pytest.approx(expected_pm, abs=0.5)
    # two poles never reach -180 deg, so the margin is the attenuation at the top frequency
    assert gain_margin == pytest.approx(-20 * math.log10(abs(two_pole_loop(1e9))), abs=0.1)


def test_third_pole_gives_gain_margin(tmp_path):
    def three_pole(freq):
        return two_pole_loop(freq) / (1 + 1j * freq / 20e6)

    write_loop_file(tmp_path / "loop.txt", log_sweep(10, 1e9), three_pole)
    points = loop_margin.read_loop_file(str(tmp_path / "loop.txt"))
    gains = [loop_margin.loop_gain(tv, ti) for _, tv, ti in points]
    _, phase_margin, gain_margin = loop_margin.margins([p[0] for p in points], gains)
    # phase reaches -180 deg where the two high poles give 90 deg together: sqrt(2 MHz x 20 MHz)
    f_180 = math.sqrt(2e6 * 20e6)
    assert gain_margin == pytest.approx(-20 * math.log10(abs(three_pole(f_180))), abs=0.3)
    assert phase_margin < analytic_two_pole()[1]


def test_positive_feedback_is_refused(tmp_path):
    write_loop_file(tmp_path / "loop.txt", log_sweep(10, 1e9), lambda f: -two_pole_loop(f))
    points = loop_margin.read_loop_file(str(tmp_path / "loop.txt"))
    gains = [loop_margin.loop_gain(tv, ti) for _, tv, ti in points]
    with pytest.raises(loop_margin.LoopDataError):
        loop_margin.margins([p[0] for p in points], gains)


def test_loop_script_fails_on_missing_and_garbled(tmp_path):
    script = os.path.join(POST, "loop_margin.py")
    missing = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert missing.returncode != 0 and "pm_deg" not in missing.stdout
    (tmp_path / "loop.txt").write_text(" frequency tv tv ti ti\n 1e3 4 x 2 0\n 2e3 1 0 1 0\n")
    garbled = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert garbled.returncode != 0 and "pm_deg" not in garbled.stdout


# transients

def ramp(times, start, stop, low, high):
    return [low if t <= start else high if t >= stop else low + (high - low) * (t - start) / (stop - start)
            for t in times]


def test_average_of_ramp():
    times = [0.0, 1.0, 2.0]
    assert average(times, [0.0, 2.0, 2.0], 0.0, 2.0) == pytest.approx(1.5)
    assert average(times, [0.0, 2.0, 2.0], 0.5, 1.0) == pytest.approx(1.5)


def test_settle_time_of_exponential():
    tau = 1e-6
    times = [index * 1e-8 for index in range(2001)]
    values = [1.2 - 0.1 * math.exp(-t / tau) for t in times]
    # 0.1 exp(-t/tau) = 12 mV at t = tau ln(0.1/0.012)
    assert settle_time(times, values, 1.2, 12e-3, 0.0) == pytest.approx(tau * math.log(0.1 / 0.012), rel=1e-3)


def test_droop_of_known_dip():
    times = [index * 1e-8 for index in range(4001)]
    step = 20e-6
    values = []
    for t in times:
        if t < step:
            values.append(1.2)
        else:
            values.append(1.19 - 0.05 * math.exp(-(t - step) / 0.5e-6) * math.sin(math.pi * min(1, (t - step) / 0.2e-6) / 2))
    undershoot, settle, before, final = droop.droop(times, values, step)
    assert before == pytest.approx(1.2, abs=1e-4)
    assert final == pytest.approx(1.19, abs=1e-6)
    assert 0.035 < undershoot < 0.06
    assert 0 < settle < 3e-6


def test_droop_sign_of_an_overshoot():
    times = [index * 1e-8 for index in range(4001)]
    values = ramp(times, 20e-6, 20.5e-6, 1.2, 1.25)
    undershoot, _, _, _ = droop.droop(times, values, 20e-6)
    # VOUT never falls below its level before the step, so there is no undershoot
    assert undershoot == pytest.approx(0.0, abs=1e-9)


def test_droop_fails_while_vout_still_rises():
    # VOUT still rising from start-up at the step, as the droop bench's 15 us step on ss_cold at
    # VIN of 1.3 V: the undershoot would read negative and the row could not fail
    times = [index * 1e-8 for index in range(4001)]
    values = ramp(times, 10e-6, 21e-6, 0.0, 1.2)
    with pytest.raises(WaveformError, match="had not settled"):
        droop.droop(times, values, 20e-6)


def test_startup_of_ramp():
    times = [index * 1e-8 for index in range(4001)]
    enable = ramp(times, 1e-6, 1.01e-6, 0.0, 1.8)
    vout = ramp(times, 1e-6, 11e-6, 0.0, 1.2)
    edge, final, peak = startup.levels(times, enable, vout)
    assert edge == pytest.approx(1.005e-6)
    assert final == pytest.approx(1.2)
    assert peak == pytest.approx(1.2)
    # reaches 97 % of 1.2 V at 1 us + 9.7 us; the enable edge is at 1.005 us
    assert startup.startup_time(times, enable, vout) == pytest.approx(9.7e-6 - 0.005e-6, rel=1e-3)


def test_startup_peak_of_overshoot():
    times = [index * 1e-8 for index in range(4001)]
    enable = ramp(times, 1e-6, 1.01e-6, 0.0, 1.8)
    # 1.3 V peak at 3 us, back at 1.2 V from 5 us
    vout = [min(1.3 * (t - 1e-6) / 2e-6, 1.3) if t < 3e-6 else max(1.2, 1.3 - 0.05 * (t - 3e-6) / 1e-6)
            for t in times]
    _, _, peak = startup.levels(times, enable, vout)
    assert peak == pytest.approx(1.3, abs=1e-6)
    # leaves the upper band edge (1.236 V) on the way down at 4.28 us
    assert startup.startup_time(times, enable, vout) == pytest.approx(4.28e-6 - 1.005e-6, rel=1e-3)


@pytest.mark.parametrize("level", [1.8, 0.9])
def test_startup_gives_no_time_off_the_nominal_level(tmp_path, level):
    times = [index * 1e-8 for index in range(4001)]
    enable = ramp(times, 1e-6, 1.01e-6, 0.0, 1.8)
    vout = ramp(times, 1e-6, 2e-6, 0.0, level)
    with pytest.raises(WaveformError):
        startup.startup_time(times, enable, vout)
    with open(tmp_path / "wave.txt", "w") as handle:
        handle.write(" time v(en) v(vout)\n")
        for row in zip(times, enable, vout):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    script = os.path.join(POST, "startup.py")
    result = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "t_on_us" not in result.stdout
    assert f"vout_final_v = {level:.5g}" in result.stdout


def test_startup_script_fails_without_data(tmp_path):
    script = os.path.join(POST, "startup.py")
    result = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "t_on_us" not in result.stdout and "vout_peak_v" not in result.stdout


def test_wrdata_reader_refuses_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vout)\n 0 1.2\n 1e-6 abc\n")
    with pytest.raises(WaveformError):
        read_wrdata(str(path), ["time", "v(vout)"])
    path.write_text(" time v(en)\n 0 1.2\n 1e-6 1.2\n")
    with pytest.raises(WaveformError):
        read_wrdata(str(path), ["time", "v(vout)"])


def test_droop_script_fails_without_data(tmp_path):
    script = os.path.join(POST, "droop.py")
    result = subprocess.run([sys.executable, script, "30e-6", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "undershoot_mv" not in result.stdout


# system bench judge

def test_frame_times_read_and_checked(tmp_path):
    path = tmp_path / "frames.sp"
    lines = [f"* frame {index + 1} {name} last bit at {1000 * (index + 1)}n" for index, name in
             enumerate(["wrongkey:0110:0:1:1", "cut:5", "good:0:1:1", "good:1:0:1", "good:2:0:1", "good:3:1:1", "exit",
                        "trim:-1:0"])]
    clock = "VTCLK tclk_src 0 PULSE(0 {vdd} 1995n 10n 10n 52.5n 125n)"
    path.write_text("\n".join(lines + [clock]) + "\n")
    times, period = system.read_frame_times(str(path))
    assert times == pytest.approx([1e-6 * (index + 1) for index in range(8)])
    assert period == pytest.approx(125e-9)
    path.write_text("\n".join(lines[:-1] + [clock]) + "\n")
    with pytest.raises(WaveformError):
        system.read_frame_times(str(path))
    # without the TCLK source no window can be placed
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        system.read_frame_times(str(path))


# system bench: calibrated sink read on a made-up chip

VIN = 1.8
PERIOD = 250e-9


def system_items():
    with open(os.path.join(HERE, "..", "Makefile")) as handle:
        for line in handle:
            if line.startswith("SYSTEM_FRAMES :="):
                return line.split(":=", 1)[1].split()
    raise AssertionError("no SYSTEM_FRAMES in the Makefile")


def write_system_frames(path):
    sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
    import frames
    path.write_text(frames.source_text(system_items(), period=PERIOD, start=1e-6, high="{vdd}"))
    return str(path)


def clip(value):
    return min(max(value, 0.0), 1.0)


def system_wave(frame_times, resistor=40e3, switch=1.5e3, sink=5e-3, true_sink=None, droop=20e-3,
                step_sign=1, relay0=(0.25e-6, 1.45e-6), relay3=(0.25e-6, 1.45e-6), trim_code=-1,
                trim_early=False):
    """Pin and controller waveforms of a chip whose replica path is resistor + switch.

    The replica carries sink / 500 through the resistor alone and ATEST carries the tester's
    10 MOhm. The relay closes at the given times after the frames for channels 0 and 3. The SEL
    lines and the sink's current follow the controller's edges 50 ns late, as the mux and the
    sink's gate RC do. The trim register takes trim_code at the trim frame, or at the wrong-key
    frame when trim_early is set."""
    wrong, cut, good0, good1, good2, good3, leave, load_trim = frame_times
    half = 16 * PERIOD
    path = resistor + switch
    load = tester.TESTER_LOAD_OHMS
    true_sink = sink if true_sink is None else true_sink
    sink_spans = [(good0 + half, good1), (good3 + half, good3 + 2 * half)]
    lag = 50e-9
    channels = [(frame + lag, number) for frame, number in
                ((good0, 0), (good1, 1), (good2, 2), (good3, 3), (leave, None))]
    columns = {name: [] for name in system.COLUMNS}
    stop = load_trim + 1.5e-6
    trim_at = (wrong if trim_early else load_trim) + lag
    trim_bits = (trim_code + 16) % 16
    for index in range(int(round(stop / 10e-9)) + 1):
        time = index * 10e-9
        channel = None
        for start, number in channels:
            if time >= start:
                channel = number
        sink_on = sum(clip((time - on) / 20e-9) - clip((time - off) / 20e-9) for on, off in sink_spans)
        fraction = sum(clip((time - on - lag) / 1e-6) - clip((time - off - lag) / 1e-6)
                       for on, off in sink_spans)
        vout = 1.2 - droop * fraction
        closed = 0.0
        for frame, (close, release) in ((good0, relay0), (good3, relay3)):
            closed += clip((time - frame - close) / 20e-9) - clip((time - frame - release) / 20e-9)
        if time < good3:
            force = 1.25 - 0.1 * clip((time - good0 - 0.85e-6) / 20e-9)
        else:
            force = VIN - 0.4 + 0.35 * clip((time - good3 - 0.85e-6) / 20e-9)
        replica = step_sign * fraction * sink / 500
        iforce = 0.0
        if channel == 0 and closed > 0.5:
            atest = force
            iforce = (vout - force) / switch - force / load
        elif channel == 3 and closed > 0.5:
            atest = force
            iforce = (VIN - force) / path - force / load
        elif channel == 0:
            atest = vout / (1 + switch / load)
        elif channel == 3:
            atest = (VIN - resistor * replica) / (1 + path / load)
        else:
            atest = {1: 0.8, 2: 0.5}.get(channel, 0.0)
        values = {"time": time, "v(vin)": VIN, "v(vout)": vout, "v(atest)": atest,
                  "v(xchip.sink_on)": VIN * sink_on,
                  "v(xchip.sink_en)": VIN * (good0 <= time < leave),
                  "v(force)": force, "v(relay)": closed, "iforce": iforce,
                  "isink_true": true_sink * fraction}
        for number in range(4):
            values[f"v(xchip.sel{number})"] = VIN * (channel == number)
            values[f"v(xchip.trim{number})"] = VIN * (time >= trim_at) * ((trim_bits >> number) & 1)
        values["v(xchip.trim_meas)"] = 0.0
        for name, value in values.items():
            columns[name].append(value)
    return columns


def judge_system(tmp_path, **chip):
    frame_times, period = system.read_frame_times(write_system_frames(tmp_path / "frames.sp"))
    return system.judge(system_wave(frame_times, **chip), frame_times, period)


def test_system_read_with_the_calibrated_resistor(tmp_path):
    # 33 kOhm would read 18 % low at the nominal 40.15 kOhm, 47 kOhm 17 % high
    for resistor, switch, sink in ((33e3, 1e3, 4.4e-3), (47e3, 2.5e3, 5.6e-3)):
        checks, figures = judge_system(tmp_path, resistor=resistor, switch=switch, sink=sink)
        assert figures["switch_kohm"] == pytest.approx(switch / 1e3, rel=1e-3)
        assert figures["replica_kohm"] == pytest.approx(resistor / 1e3, rel=1e-3)
        assert figures["sink_read_ma"] == pytest.approx(1e3 * sink, rel=2e-3)
        assert figures["sink_true_ma"] == pytest.approx(1e3 * sink, rel=1e-3)
        assert figures["sink_error_pct"] == pytest.approx(0.0, abs=0.2)
        assert all(checks.values()), [name for name, passed in checks.items() if not passed]


def test_system_sink_out_of_band_fails_on_any_resistor(tmp_path):
    # 3.5 mA through 47 kOhm would read 4.1 mA at the nominal resistor and pass
    checks, figures = judge_system(tmp_path, resistor=47e3, sink=3.5e-3)
    assert figures["sink_read_ma"] == pytest.approx(3.5, rel=2e-3)
    assert not checks["sink_in_range"]
    # 6.5 mA through 33 kOhm would read 5.3 mA
    checks, figures = judge_system(tmp_path, resistor=33e3, sink=6.5e-3)
    assert figures["sink_read_ma"] == pytest.approx(6.5, rel=2e-3)
    assert not checks["sink_in_range"]


def test_system_read_error_against_the_transistors(tmp_path):
    low = judge_system(tmp_path, sink=4.4e-3, true_sink=5e-3)[1]
    assert low["sink_error_pct"] == pytest.approx(-12.0, abs=0.2)
    high = judge_system(tmp_path, sink=5e-3, true_sink=4.4e-3)[1]
    assert high["sink_error_pct"] == pytest.approx(13.64, abs=0.2)


def test_system_swapped_step_fails(tmp_path):
    checks, figures = judge_system(tmp_path, step_sign=-1)
    assert figures["sink_read_ma"] == pytest.approx(-5.0, rel=2e-3)
    assert not checks["sink_in_range"]


def test_system_follow_and_droop_around_the_force(tmp_path):
    checks, figures = judge_system(tmp_path, droop=20e-3)
    # VOUT's 1.2 V into 10 MOhm through 1.5 kOhm
    assert figures["atest_follow_mv"] == pytest.approx(-0.18, abs=0.005)
    assert figures["droop_mv"] == pytest.approx(20.0, abs=0.2)
    assert checks["atest_follows_vout"] and checks["droop_in_range"]


def test_system_trim_frame(tmp_path):
    checks, figures = judge_system(tmp_path)
    assert figures["trim_code_loaded"] == -1
    assert checks["trim_held_at_reset"] and checks["trim_loaded"]
    # another code, or a code taken before the trim frame, fails
    checks, figures = judge_system(tmp_path, trim_code=7)
    assert figures["trim_code_loaded"] == 7
    assert not checks["trim_loaded"]
    checks, figures = judge_system(tmp_path, trim_early=True)
    assert not checks["trim_held_at_reset"]


def test_system_relay_out_of_place_is_refused(tmp_path):
    # never closed on channel 0, open into the droop, open into the replica read
    for chip in ({"relay0": (30e-6, 31e-6)}, {"relay0": (0.25e-6, 4.5e-6)},
                 {"relay3": (0.25e-6, 3.5e-6)}):
        with pytest.raises(WaveformError, match="relay"):
            judge_system(tmp_path, **chip)


def test_system_switch_not_less_than_the_path_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="switch"):
        judge_system(tmp_path, resistor=-1e3, switch=2e3)


def test_system_script_fails_on_missing_and_garbled(tmp_path):
    script = os.path.join(POST, "system.py")
    frames_file = write_system_frames(tmp_path / "frames.sp")
    frame_times, _ = system.read_frame_times(frames_file)
    wave = system_wave(frame_times)

    def run():
        return subprocess.run([sys.executable, script, frames_file, str(tmp_path)],
                              capture_output=True, text=True)

    def write(columns):
        names = list(columns)
        lines = [" " + " ".join(names)]
        lines += [" " + " ".join(f"{value:.10e}" for value in row)
                  for row in zip(*(columns[name] for name in names))]
        (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")

    assert run().returncode != 0

    write(wave)
    good = run()
    assert good.returncode == 0, good.stderr
    assert "sink_read_ma = 5" in good.stdout and "sink_true_ma = 5" in good.stdout
    assert "function_ok = 1" in good.stdout

    write({name: values for name, values in wave.items() if name != "isink_true"})
    missing = run()
    assert missing.returncode != 0 and "function_ok" not in missing.stdout

    write(wave)
    text = (tmp_path / "wave.txt").read_text().splitlines()
    text[2000] = text[2000].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(text) + "\n")
    garbled = run()
    assert garbled.returncode != 0 and "function_ok" not in garbled.stdout
