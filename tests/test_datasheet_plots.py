"""Reading and combination code of the datasheet plots, on made-up runs."""
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "datasheet_plots.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import datasheet_plots  # noqa: E402
import loop_margin  # noqa: E402
from waveform import WaveformError  # noqa: E402


def two_pole_loop(freq, gain=1000.0, pole1=1e3, pole2=2e6):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def write_loop(path, transfer=two_pole_loop, z_amp=1.0, z_out=0.3):
    # Tv and Ti of a loop whose forward gain drives z_out into an amplifier input z_amp
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" frequency tv tv ti ti\n")
        for index in range(6 * 100 + 1):
            freq = 1e3 * 10 ** (index / 100)
            forward = transfer(freq) * (z_amp + z_out) / z_amp
            tv, ti = forward + z_out / z_amp, (1 + forward) * z_amp / z_out
            handle.write(f" {freq:.10e} {tv.real:.10e} {tv.imag:.10e} {ti.real:.10e} {ti.imag:.10e}\n")


def write_wave(path, names, times, *columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(["time"] + names) + "\n")
        for row in zip(times, *columns):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def droop_wave(dip=0.05, step=30e-6, stop=40e-6):
    # VOUT dips linearly over the 1 us edge, then recovers in 1 us to 10 mV below
    times = [index * 5e-9 for index in range(int(stop / 5e-9) + 1)]
    vout = []
    for time in times:
        if time < step:
            vout.append(1.2)
        elif time < step + 1e-6:
            vout.append(1.2 - dip * (time - step) / 1e-6)
        elif time < step + 2e-6:
            vout.append(1.2 - dip + (dip - 0.01) * (time - step - 1e-6) / 1e-6)
        else:
            vout.append(1.19)
    return times, vout


def startup_wave(delay=5e-6, stop=40e-6):
    # EN rises at 1 us, VOUT ramps to 1.2 V over 'delay' after it
    times = [index * 10e-9 for index in range(int(stop / 10e-9) + 1)]
    enable = [0.0 if time < 1e-6 else 1.8 for time in times]
    vout = [min(1.2, max(0.0, 1.2 * (time - 1e-6) / delay)) for time in times]
    return times, enable, vout


def make_runs(out, loop=two_pole_loop):
    for iload, cload in datasheet_plots.LOOP_LOADS:
        name = f"ss_hot_cload_{cload}_iload_{iload}"
        write_loop(os.path.join(out, "loop", "spec", "loop", name, "loop.txt"), loop)
    times, vout = droop_wave()
    for cload in datasheet_plots.DROOP_CLOADS:
        write_wave(os.path.join(out, "droop", "spec", "droop", f"ss_hot_cload_{cload}", "wave.txt"),
                   ["v(vout)"], times, vout)
    times, enable, vout = startup_wave()
    for corner in datasheet_plots.STARTUP_CORNERS:
        write_wave(os.path.join(out, "startup", "spec", "startup", f"{corner}_cload_100p_iload_10m", "wave.txt"),
                   ["v(en)", "v(vout)"], times, enable, vout)


# loop

def test_loop_curve_two_pole(tmp_path):
    path = str(tmp_path / "loop.txt")
    write_loop(path)
    curve = datasheet_plots.loop_curve(path)
    assert curve["magnitude_db"][0] == pytest.approx(20 * math.log10(abs(two_pole_loop(1e3))), abs=0.01)
    assert curve["phase_deg"][0] == pytest.approx(-45, abs=0.5)
    assert curve["phase_deg"][-1] == pytest.approx(-180, abs=1)

    # 1 MHz unity-gain product and a pole at 2 MHz: f^2 (1 + f^2 / 4e12) = 1e12
    expected = math.sqrt((-4e12 + math.sqrt(16e24 + 16e24)) / 2)
    assert curve["crossover"] == pytest.approx(expected, rel=0.01)
    assert curve["phase_margin"] == pytest.approx(90 - math.degrees(math.atan(expected / 2e6)), abs=0.5)


def test_loop_curve_half_gain_moves_crossover(tmp_path):
    full, half = str(tmp_path / "full.txt"), str(tmp_path / "half.txt")
    write_loop(full)
    write_loop(half, lambda freq: 0.5 * two_pole_loop(freq))
    assert datasheet_plots.loop_curve(half)["crossover"] < 0.75 * datasheet_plots.loop_curve(full)["crossover"]


def test_loop_curve_positive_feedback_fails(tmp_path):
    path = str(tmp_path / "loop.txt")
    write_loop(path, lambda freq: -two_pole_loop(freq))
    with pytest.raises(loop_margin.LoopDataError):
        datasheet_plots.loop_curve(path)


def test_loop_curve_missing_and_garbled(tmp_path):
    with pytest.raises(OSError):
        datasheet_plots.loop_curve(str(tmp_path / "none.txt"))
    path = tmp_path / "loop.txt"
    path.write_text(" frequency tv tv ti ti\n 1e3 1 2 3\n 2e3 1 2 3 x\n")
    with pytest.raises(loop_margin.LoopDataError):
        datasheet_plots.loop_curve(str(path))


# droop and startup

def test_droop_curve_known_dip(tmp_path):
    times, vout = droop_wave(dip=0.05)
    path = str(tmp_path / "wave.txt")
    write_wave(path, ["v(vout)"], times, vout)
    curve = datasheet_plots.droop_curve(path, 30e-6)
    assert curve["undershoot"] == pytest.approx(0.05, rel=0.01)
    assert curve["final"] == pytest.approx(1.19, abs=1e-4)


def test_droop_step_start_from_config(tmp_path):
    assert datasheet_plots.droop_step_start(os.path.join(HERE, "..", "signoff", "ldo.toml")) == pytest.approx(15e-6)
    config = tmp_path / "bad.toml"
    config.write_text('[[bench]]\nname = "droop"\npost = "python3 benches/post/droop.py"\n')
    with pytest.raises(datasheet_plots.PlotDataError):
        datasheet_plots.droop_step_start(str(config))


def test_startup_curve_known_ramp(tmp_path):
    times, enable, vout = startup_wave(delay=5e-6)
    path = str(tmp_path / "wave.txt")
    write_wave(path, ["v(en)", "v(vout)"], times, enable, vout)
    curve = datasheet_plots.startup_curve(path)
    # 97 % of a 5 us ramp
    assert curve["t_on"] == pytest.approx(4.85e-6, rel=0.01)
    assert curve["peak"] == pytest.approx(1.2)


def test_wave_without_vout_fails(tmp_path):
    times, enable, _ = startup_wave()
    path = str(tmp_path / "wave.txt")
    write_wave(path, ["v(en)"], times, enable)
    with pytest.raises(WaveformError):
        datasheet_plots.startup_curve(path)


# whole script

def test_run_folder_names(tmp_path):
    folder = tmp_path / "startup" / "spec" / "startup" / "tt_cload_100p_iload_10m"
    folder.mkdir(parents=True)
    assert datasheet_plots.run_folder(str(tmp_path), "startup", "tt", iload="10m", cload="100p") == str(folder)
    with pytest.raises(datasheet_plots.PlotDataError):
        datasheet_plots.run_folder(str(tmp_path), "startup", "ss_hot", iload="10m", cload="100p")


def test_script_writes_small_plots(tmp_path):
    make_runs(str(tmp_path / "runs"))
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "runs"), str(tmp_path / "doc")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("loop_gain.png", "load_step.png", "startup.png"):
        size = os.path.getsize(tmp_path / "doc" / name)
        assert 5000 < size < 60000


def test_script_fails_on_a_missing_run(tmp_path):
    make_runs(str(tmp_path / "runs"))
    os.remove(tmp_path / "runs" / "droop" / "spec" / "droop" / "ss_hot_cload_20p" / "wave.txt")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "runs"), str(tmp_path / "doc")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "wave.txt" in result.stderr
    assert not (tmp_path / "doc").exists()
