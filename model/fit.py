"""Lumped parameters of each block from its bench's admittances."""
import math

import numpy as np

from .spice import SimulationError

REFERENCE_FREQUENCY = 1e5


class FitError(SimulationError):
    pass


def value_at(table, name, frequency):
    """A complex vector of a table at a frequency, interpolated on log frequency."""
    freqs = table["frequency"]
    if not freqs[0] <= frequency <= freqs[-1]:
        raise FitError(f"{frequency:g} Hz lies outside the sweep {freqs[0]:g} to {freqs[-1]:g} Hz")
    values = table[name]
    x = np.log(freqs)
    point = math.log(frequency)
    return complex(np.interp(point, x, values.real), np.interp(point, x, values.imag))


def low_frequency(table, name="y"):
    return complex(table[name][0])


def capacitance(table, name="y", frequency=REFERENCE_FREQUENCY):
    return value_at(table, name, frequency).imag / (2 * math.pi * frequency)


def pole(table, name="y"):
    """Frequency where the phase lag behind the lowest-frequency value reaches 45 degrees.

    Past the sweep, the pole is extrapolated from the last lag as for one pole.
    """
    freqs = table["frequency"]
    values = table[name]
    reference = values[0]
    if reference == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{name}: no usable low-frequency value")
    lag = -np.degrees(np.unwrap(np.angle(values / reference)))
    above = np.nonzero(lag >= 45)[0]
    if len(above) == 0:
        last = lag[-1]
        if last <= 0.1:
            return math.inf
        return freqs[-1] / math.tan(math.radians(last))
    index = above[0]
    if index == 0:
        raise FitError(f"{name}: lag past 45 degrees at the first frequency")
    x0, x1 = math.log(freqs[index - 1]), math.log(freqs[index])
    y0, y1 = lag[index - 1], lag[index]
    return math.exp(x0 + (45 - y0) * (x1 - x0) / (y1 - y0))


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise FitError(f"{name} = {value:g}, expected a positive value")
    return value


def fit_pass(result):
    gate, vin, out = result["y_gate"], result["y_vin"], result["y_out"]
    gm = positive("gm_pass", -low_frequency(gate).real)
    gds = positive("gds_pass", low_frequency(vin).real - gm)
    return {
        "gm": gm,
        "gds": gds,
        "g_divider": positive("g_divider", low_frequency(out).real - gds),
        "c_gd": positive("c_gd", capacitance(gate)),
        "c_sd": capacitance(vin),
        "c_out": positive("c_out", capacitance(out)),
        "beta": positive("beta", result["v_fb"] / result["v_out"]),
        "gate": result["gate"],
        "current": result["i_pass"],
    }


def fit_buffer(result):
    from_vp, from_vin = result["from_vp"], result["from_vin"]
    k_vin = value_at(from_vin, "gain", REFERENCE_FREQUENCY)
    return {
        "gain": positive("buffer gain", low_frequency(from_vp, "gain").real),
        "pole": positive("buffer pole", pole(from_vp, "gain")),
        "k_vin": low_frequency(from_vin, "gain").real,
        "tau_vin": k_vin.imag / (2 * math.pi * REFERENCE_FREQUENCY),
        "g_vp": low_frequency(from_vp).real,
        "c_vp": capacitance(from_vp),
        "g_inj": value_at(from_vin, "y", REFERENCE_FREQUENCY).real,
        "c_inj": capacitance(from_vin),
        "vp": result["vp"],
    }


def fit_amplifier(result, name):
    """Transadmittance from VFB into VP, with the VP node's own terms (follower load still in)."""
    forward = result["fb"]
    gain = positive(f"{name} transconductance", low_frequency(forward).real)
    return {
        "gm": gain,
        "pole": positive(f"{name} pole", pole(forward)),
        "g_vp": low_frequency(result["vp"]).real,
        "c_vp": capacitance(result["vp"]),
        "g_inj": value_at(result["vin"], "y", REFERENCE_FREQUENCY).real,
        "c_inj": capacitance(result["vin"]),
        "c_fb": capacitance(forward, "yin"),
        "c_miller": capacitance(result["out"]),
        "i_vp": result["i_vp"],
    }


def fit_all(data):
    """Parameters of every block at every load; the follower's own VP terms are counted once."""
    parameters = {}
    for load, pass_result in data["pass"].items():
        pass_device = fit_pass({**pass_result, "v_out": data["vout_held"]})
        buffer = fit_buffer(data["buf"][load])
        ea = fit_amplifier(data["ea"][load], "ea")
        pa = fit_amplifier(data["pa"][load], "pa")
        c_miller = positive("Cc", ea["c_miller"])
        parameters[load] = {
            "pass": pass_device,
            "buffer": buffer,
            "ea": ea,
            "pa": pa,
            "vp": {
                "g": ea["g_vp"] + pa["g_vp"] - buffer["g_vp"],
                "c": ea["c_vp"] + pa["c_vp"] - buffer["c_vp"] - c_miller,
                "c_miller": c_miller,
                "g_inj": pa["g_inj"] - buffer["g_inj"],
                "g_inj_slow": ea["g_inj"],
                "c_inj": ea["c_inj"] + pa["c_inj"] - buffer["c_inj"],
            },
            "fb": {
                "r_thevenin": pass_device["beta"] * (1 - pass_device["beta"]) / pass_device["g_divider"],
                "c": ea["c_fb"] + pa["c_fb"],
            },
        }
    return parameters
