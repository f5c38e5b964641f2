"""Command bench: fits the model at one corner from its block benches and compares its PSR with the chip's."""
import json
import math
import os
import sys

import numpy as np

from . import fit, loop, spice
from .benches import LOAD_NAMES, VOUT_HELD, Benches

# the psr rows' load capacitances, each with the on-chip 10 pF
CLOADS = (20e-12, 100e-12)
ON_CHIP_LOAD = 10e-12
NOISE_CLOAD = 20e-12


def worst_error(model_db, chip_db):
    """Largest distance between paired figures, in dB."""
    if len(model_db) != len(chip_db) or not model_db:
        raise ValueError("model and chip figures do not pair up")
    errors = []
    for model, chip in zip(model_db, chip_db):
        if not (math.isfinite(model) and math.isfinite(chip)):
            raise ValueError(f"not a finite PSR: model {model}, chip {chip}")
        errors.append(abs(model - chip))
    return max(errors)


def noise_densities(data):
    """Power spectral densities of the blocks on the 10 mA noise grid."""
    ea = data["ea"]["10m"]["noise"]
    grid = ea["frequency"]
    sources = {"ea": ea, "pa": data["pa"]["10m"]["noise"], "buffer": data["buf"]["10m"]["noise"],
               "divider": data["pass"]["10m"]["noise_fb"], "pass": data["pass"]["10m"]["noise_current"]}
    densities = {}
    for name, table in sources.items():
        if len(table["frequency"]) != len(grid) or not np.allclose(table["frequency"], grid, rtol=1e-6):
            raise spice.SimulationError(f"the {name} noise grid differs from the error amplifier's")
        densities[name] = table["onoise_spectrum"] ** 2
    return grid, densities


def evaluate(parameters, data, chip):
    """Every figure of the model at this corner, with the curves for the plots."""
    at_load = parameters["10m"]
    figures = {}
    model_100k, chip_100k, model_1k = [], [], []
    curves = {"psr": []}
    for curve in chip["curves"]:
        external = curve["cload"] - ON_CHIP_LOAD
        model_1k.append(float(loop.psr_db(at_load, np.array([1e3]), external)[0]))
        model_100k.append(float(loop.psr_db(at_load, np.array([1e5]), external)[0]))
        chip_100k.append(curve["psr_100k"])
        freqs = curve["vout"]["frequency"]
        curves["psr"].append({"cload": curve["cload"], "frequency": freqs.tolist(),
                              "chip_db": (-20 * np.log10(np.abs(curve["vout"]["vo"]))).tolist(),
                              "model_db": loop.psr_db(at_load, freqs, external).tolist()})
    figures["psr_100k_error_db"] = worst_error(model_100k, chip_100k)
    figures["model_psr_1k_db"] = min(model_1k)
    figures["model_psr_100k_db"] = min(model_100k)
    figures["chip_psr_1k_db"] = min(curve["psr_1k"] for curve in chip["curves"])
    figures["chip_psr_100k_db"] = min(chip_100k)

    crossings, margins = [], []
    for load in LOAD_NAMES:
        for cload in CLOADS:
            crossings.append(loop.crossover(parameters[load], cload - ON_CHIP_LOAD))
            margins.append(loop.phase_margin(parameters[load], cload - ON_CHIP_LOAD))
    figures["crossover_mhz"] = loop.crossover(at_load, CLOADS[-1] - ON_CHIP_LOAD) / 1e6
    figures["crossover_low_mhz"] = min(crossings) / 1e6
    figures["crossover_high_mhz"] = max(crossings) / 1e6
    figures["model_pm_deg"] = min(margins)
    for load in LOAD_NAMES:
        q = parameters[load]["pass"]
        figures[f"pass_pole_{load}_mhz"] = q["gm"] / (2 * math.pi * (q["c_out"] + CLOADS[-1] - ON_CHIP_LOAD)) / 1e6

    grid, densities = noise_densities(data)
    total, shares = loop.noise_density(at_load, grid, NOISE_CLOAD - ON_CHIP_LOAD, densities)
    figures["model_noise_uvrms"] = loop.integrated_rms(grid, total) * 1e6
    curves["noise"] = {"frequency": grid.tolist(), "total": np.sqrt(total).tolist(),
                       **{name: np.sqrt(share).tolist() for name, share in shares.items()}}

    figures["model_vout_v"] = loop.output_voltage(at_load)
    figures["chip_vout_v"] = chip["v_out"]
    return figures, curves


def main():
    corner = spice.Corner.from_environment()
    benches = Benches(corner)
    data = {"vout_held": VOUT_HELD}
    data["pass"] = benches.pass_device()
    data["buf"] = benches.buffer()
    levels = {load: result["vp"] for load, result in data["buf"].items()}
    data["ea"] = benches.amplifier("ea", levels)
    data["pa"] = benches.amplifier("pa", levels)
    chip = benches.chip_psr(CLOADS)

    parameters = fit.fit_all(data)
    figures, curves = evaluate(parameters, data, chip)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")

    record = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "parameters": parameters,
              "figures": figures, "curves": curves,
              "chip": {"v_out": chip["v_out"], "v_p": chip["v_p"], "v_g": chip["v_g"]}}
    with open(os.path.join(benches.folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
