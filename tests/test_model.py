"""Known-answer tests of the model's readers, fits and equations."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import fit, loop, report, spice  # noqa: E402
from model.bench import worst_error  # noqa: E402


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def single_pole_table(gain, pole, name="y"):
    freqs = np.logspace(0, 9, 91)
    return {"frequency": freqs, name: gain / (1 + 1j * freqs / pole)}


def flat_table(value, name="y"):
    freqs = np.logspace(0, 9, 91)
    return {"frequency": freqs, name: np.full(len(freqs), value, dtype=complex)}


# ngspice output

def test_figures_read_by_name():
    text = "Doing analysis\nvg_10m = 8.152455e-01\nother = 3\nvg_10m = 0.9\n"
    assert spice.parse_figures(text, ["vg_10m", "other"]) == {"vg_10m": 0.9, "other": 3.0}


def test_figure_printed_without_value_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_figures("vg_10m = \n", ["vg_10m"])


@pytest.mark.parametrize("value", ["nan", "inf", "8.1e-01x", "-nan"])
def test_garbled_figure_fails(value):
    with pytest.raises(spice.SimulationError):
        spice.parse_figures(f"vg_10m = {value}\n", ["vg_10m"])


def test_error_in_log_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("Note: fine\nError: &vg10: no such variable.\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("meas psr_1k failed!\n")
    spice.check_log("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 81\n")


def test_complex_table(tmp_path):
    path = write(tmp_path / "t.txt", " frequency y y\n 1e3 -3.9e-08 -6.2e-06\n 1e4 2.0 -1.0\n")
    table = spice.read_table(path, ["y"])
    assert table["frequency"].tolist() == [1e3, 1e4]
    assert table["y"][1] == complex(2.0, -1.0)


@pytest.mark.parametrize("text", [
    " frequency y y\n 1e3 1 2\n",
    " frequency y y\n 1e3 1 2\n 1e4 nan 2\n",
    " frequency y y\n 1e3 1 2\n 1e4 1\n",
    " frequency x x\n 1e3 1 2\n 1e4 1 2\n",
    " frequency y y\n 1e3 1 2\n 1e4 one 2\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        spice.read_table(write(tmp_path / "t.txt", text), ["y"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(tmp_path / "none.txt"), ["y"])


def test_corner_needs_every_variable(tmp_path):
    header = write(tmp_path / "h.spice", "* h\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": header,
               "SIGNOFF_NETLIST": header, "SIGNOFF_DIR": str(tmp_path)}
    assert spice.Corner.from_environment(environ).vdd == 1.8
    for name in environ:
        with pytest.raises(spice.SimulationError):
            spice.Corner.from_environment({key: value for key, value in environ.items() if key != name})
    with pytest.raises(spice.SimulationError):
        spice.Corner.from_environment({**environ, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})


# fits

def test_pole_of_one_pole_response():
    assert fit.pole(single_pole_table(2.9e-3, 5.4e3)) == pytest.approx(5.4e3, rel=0.02)
    assert fit.pole(single_pole_table(-2.9e-3, 5.4e3)) == pytest.approx(5.4e3, rel=0.02)


def test_pole_past_the_sweep_is_extrapolated():
    assert fit.pole(single_pole_table(0.89, 3e9)) == pytest.approx(3e9, rel=0.02)
    assert fit.pole(flat_table(0.89)) == math.inf


def test_pass_device_fit():
    s = 2j * math.pi * np.logspace(0, 9, 91)
    result = {"y_gate": {"frequency": s.imag / (2 * math.pi), "y": -67.8e-3 + s * 0.24e-12},
              "y_vin": {"frequency": s.imag / (2 * math.pi), "y": 77.1e-3 + s * 0.1e-12},
              "y_out": {"frequency": s.imag / (2 * math.pi), "y": 9.38e-3 + s * 10.4e-12},
              "v_fb": 0.5, "v_out": 1.2, "gate": 0.815, "i_pass": 10.1e-3}
    fitted = fit.fit_pass(result)
    assert fitted["gm"] == pytest.approx(67.8e-3)
    assert fitted["gds"] == pytest.approx(9.3e-3)
    assert fitted["g_divider"] == pytest.approx(80e-6, rel=1e-3)
    assert fitted["c_out"] == pytest.approx(10.4e-12, rel=1e-3)
    assert fitted["beta"] == pytest.approx(0.5 / 1.2)


def test_pass_device_with_swapped_sign_fails():
    result = {"y_gate": flat_table(67.8e-3), "y_vin": flat_table(77.1e-3), "y_out": flat_table(9.38e-3),
              "v_fb": 0.5, "v_out": 1.2, "gate": 0.815, "i_pass": 10.1e-3}
    with pytest.raises(fit.FitError):
        fit.fit_pass(result)


def test_amplifier_with_swapped_sign_fails():
    result = {"fb": {**single_pole_table(-55e-6, 1e7), "yin": np.zeros(91)}, "vp": flat_table(2.5e-7),
              "vin": flat_table(2.6e-7), "out": flat_table(0), "i_vp": 0}
    with pytest.raises(fit.FitError):
        fit.fit_amplifier(result, "pa")


def test_value_outside_the_sweep_fails():
    with pytest.raises(fit.FitError):
        fit.value_at(flat_table(1.0), "y", 1e10)


# equations

def plain_parameters(gm_ea=2.9e-3, gm_pa=55e-6, c_miller=2.14e-12):
    return {
        "ea": {"gm": gm_ea, "pole": 5.4e3, "i_vp": 0.0},
        "pa": {"gm": gm_pa, "pole": 1e12, "i_vp": 0.0},
        "buffer": {"gain": 0.9, "pole": 1e12, "k_vin": 0.0, "tau_vin": 0.0},
        "pass": {"gm": 68e-3, "gds": 9.3e-3, "g_divider": 83e-6, "c_gd": 0.0, "c_sd": 0.0, "c_out": 1e-15,
                 "beta": 0.5 / 1.2},
        "vp": {"g": 4e-7, "c": 0.0, "c_miller": c_miller, "g_inj": 0.0, "g_inj_slow": 0.0, "c_inj": 0.0},
        "fb": {"r_thevenin": 2.9e3, "c": 0.0},
    }


def test_crossover_of_the_fast_path():
    p = plain_parameters(gm_ea=1e-12)
    q = p["pass"]
    # the pass stage's gain of about 6.5 leaves VP a share of the Miller current
    stage = q["gm"] * p["buffer"]["gain"] / (q["gds"] + q["g_divider"])
    expected = q["beta"] * 55e-6 / (2 * math.pi * 2.14e-12) * stage / (1 + stage)
    assert loop.crossover(p, 1e-15) == pytest.approx(expected, rel=0.05)
    assert loop.phase_margin(p, 1e-15) == pytest.approx(90, abs=3)


def test_dc_supply_rejection_by_hand():
    p = plain_parameters(c_miller=0.0)
    q = p["pass"]
    amplifiers = p["ea"]["gm"] + p["pa"]["gm"]
    load = q["gds"] + q["g_divider"]
    gain = q["gm"] * p["buffer"]["gain"] * amplifiers * q["beta"] / (p["vp"]["g"] * load)
    expected = 20 * math.log10((1 + gain) * load / (q["gm"] + q["gds"]))
    assert loop.psr_db(p, np.array([1e-3]), 0.0)[0] == pytest.approx(expected, abs=0.01)
    assert abs(loop.loop_gain(p, np.array([1e-3]), 0.0)[0] - gain) < 1e-3 * gain
    assert loop.loop_gain(p, np.array([1e-3]), 0.0)[0].real > 0


def test_output_voltage_from_the_amplifiers_currents():
    p = plain_parameters()
    assert loop.output_voltage(p) == pytest.approx(1.2)
    p["ea"]["i_vp"] = 2.955e-6
    assert loop.output_voltage(p) == pytest.approx((0.5 - 1e-3) * 1.2 / 0.5)


def test_white_noise_integrates_to_its_rms():
    freqs = np.logspace(1, 5, 81)
    assert loop.integrated_rms(freqs, np.full(81, 1e-16)) == pytest.approx(math.sqrt(1e-16 * 99990))


@pytest.mark.parametrize("freqs, density", [
    (np.logspace(2, 5, 61), np.full(61, 1e-16)),
    (np.logspace(1, 5, 81), np.full(81, -1e-16)),
    (np.logspace(1, 5, 81), np.full(81, np.nan)),
])
def test_noise_outside_its_grid_or_garbled_fails(freqs, density):
    with pytest.raises(ValueError):
        loop.integrated_rms(freqs, density)


# the bench's worst pick

def test_worst_error_in_either_order():
    assert worst_error([30.0, 25.0], [31.0, 29.0]) == pytest.approx(4.0)
    assert worst_error([25.0, 30.0], [29.0, 31.0]) == pytest.approx(4.0)
    assert worst_error([33.0], [30.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("model_db, chip_db", [([30.0], [math.nan]), ([], []), ([30.0, 31.0], [30.0])])
def test_worst_error_of_garbled_figures_fails(model_db, chip_db):
    with pytest.raises(ValueError):
        worst_error(model_db, chip_db)


def test_noise_log_without_figure_fails(tmp_path):
    assert report.read_noise_log(write(tmp_path / "a.log", "noise_uvrms = 41.7\n")) == 41.7
    with pytest.raises(ValueError):
        report.read_noise_log(write(tmp_path / "b.log", "noise_uvrms = \n"))


# the command bench and ngspice

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def test_bench_without_its_corner_exits_nonzero(tmp_path):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environ, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "SIGNOFF_CORNER" in result.stderr


def test_failed_measure_in_ngspice_fails(tmp_path):
    text = "* failing measure\nv1 a 0 dc 1 ac 1\nr1 a b 1k\nc1 b 0 1n\n.control\nac dec 5 1k 1meg\n" \
           "meas ac corner when vdb(b)=-100\necho \"corner = $&corner\"\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run("failing", text, str(tmp_path))


def test_ngspice_known_answer(tmp_path):
    text = "* rc pole\nv1 a 0 dc 1 ac 1\nr1 a b 1k\nc1 b 0 1n\n.control\nac dec 20 1k 10meg\n" \
           "meas ac corner when vdb(b)=-3.0103\necho \"corner = $&corner\"\n.endc\n.end\n"
    log = spice.run("rc", text, str(tmp_path))
    corner = spice.parse_figures(log, ["corner"])["corner"]
    assert corner == pytest.approx(1 / (2 * math.pi * 1e3 * 1e-9), rel=0.01)
