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
             enumerate(["wrongkey:0110:0:1:1", "cut:5", "good:0:1:1", "good:1:0:1", "good:2:0:1", "good:3:1:1", "exit"])]
    clock = "VTCLK tclk_src 0 PULSE(0 {vdd} 1995n 10n 10n 52.5n 125n)"
    path.write_text("\n".join(lines + [clock]) + "\n")
    times, period = system.read_frame_times(str(path))
    assert times == pytest.approx([1e-6 * (index + 1) for index in range(7)])
    assert period == pytest.approx(125e-9)
    path.write_text("\n".join(lines[:-1] + [clock]) + "\n")
    with pytest.raises(WaveformError):
        system.read_frame_times(str(path))
    # without the TCLK source no window can be placed
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        system.read_frame_times(str(path))
