"""Prints a fitted model's parameters and figures beside the transistors', and writes its curves."""
import argparse
import csv
import json
import os
import re
import sys

PARAMETER_UNITS = {
    "gm": ("mS", 1e3), "gds": ("mS", 1e3), "g_divider": ("uS", 1e6), "c_gd": ("pF", 1e12),
    "c_sd": ("pF", 1e12), "c_out": ("pF", 1e12), "beta": ("", 1), "gate": ("V", 1), "current": ("mA", 1e3),
    "gain": ("", 1), "pole": ("MHz", 1e-6), "k_vin": ("", 1), "tau_vin": ("ns", 1e9), "g_vp": ("uS", 1e6),
    "c_vp": ("pF", 1e12), "g_inj": ("uS", 1e6), "c_inj": ("pF", 1e12), "vp": ("V", 1), "c_fb": ("pF", 1e12),
    "c_miller": ("pF", 1e12), "i_vp": ("uA", 1e6), "g": ("uS", 1e6), "g_inj_slow": ("uS", 1e6), "c": ("pF", 1e12),
    "r_thevenin": ("kOhm", 1e-3),
}

# the slow path's pole is far below a megahertz, so it gets its own unit
BLOCK_UNITS = {("ea", "pole"): ("kHz", 1e-3), ("ea", "gm"): ("mS", 1e3), ("pa", "gm"): ("uS", 1e6)}

ROWS = [
    ("PSR at 1 kHz, 10 mA (dB)", "model_psr_1k_db", "chip_psr_1k_db"),
    ("PSR at 100 kHz, 10 mA (dB)", "model_psr_100k_db", "chip_psr_100k_db"),
    ("VOUT at 10 mA (V)", "model_vout_v", "chip_vout_v"),
    ("noise 10 Hz to 100 kHz, 10 mA (uVrms)", "model_noise_uvrms", "noise_uvrms"),
]


def read_noise_log(path):
    """noise_uvrms as printed by the noise bench's deck."""
    with open(path) as handle:
        values = re.findall(r"^\s*noise_uvrms\s*=\s*(\S+)\s*$", handle.read(), re.MULTILINE)
    if not values:
        raise ValueError(f"{path}: no noise_uvrms printed")
    return float(values[-1])


def print_parameters(record):
    print(f"model at {record['corner']} ({record['vdd']} V, {record['temp']} C), fitted from its block benches")
    for load, blocks in record["parameters"].items():
        print(f"\n  load {load}A")
        for block, values in blocks.items():
            fields = []
            for name, value in values.items():
                unit, scale = BLOCK_UNITS.get((block, name), PARAMETER_UNITS.get(name, ("", 1)))
                fields.append(f"{name} {value * scale:.4g}{(' ' + unit) if unit else ''}")
            print(f"    {block:7s} " + ", ".join(fields))


def print_rows(figures, noise):
    print("\n  figure                                   model     transistors")
    for label, model_name, chip_name in ROWS:
        chip = noise if chip_name == "noise_uvrms" else figures.get(chip_name)
        chip_text = "not run" if chip is None else f"{chip:.5g}"
        print(f"  {label:40s} {figures[model_name]:<9.5g} {chip_text}")
    for name in ("psr_100k_error_db", "crossover_mhz", "crossover_low_mhz", "crossover_high_mhz",
                 "model_pm_deg", "pass_pole_0m1_mhz", "pass_pole_1m_mhz", "pass_pole_10m_mhz"):
        print(f"  {name:40s} {figures[name]:.4g}")


def write_curves(record, folder):
    os.makedirs(folder, exist_ok=True)
    corner = record["corner"]
    path = os.path.join(folder, f"psr_{corner}.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cload_f", "frequency_hz", "model_db", "chip_db"])
        for curve in record["curves"]["psr"]:
            for row in zip(curve["frequency"], curve["model_db"], curve["chip_db"]):
                writer.writerow([curve["cload"], *row])
    noise = record["curves"]["noise"]
    names = [name for name in noise if name != "frequency"]
    path = os.path.join(folder, f"noise_{corner}.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{name}_v_per_rthz" for name in names])
        for index, freq in enumerate(noise["frequency"]):
            writer.writerow([freq] + [noise[name][index] for name in names])


def plot_curves(record, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner = record["corner"]
    written = []
    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for curve in record["curves"]["psr"]:
        label = f"{curve['cload'] * 1e12:.0f} pF"
        axis.semilogx(curve["frequency"], curve["chip_db"], label=f"transistors, {label}")
        axis.semilogx(curve["frequency"], curve["model_db"], "--", label=f"model, {label}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSR (dB)")
    axis.set_title(f"PSR at 10 mA, {corner}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    written.append(os.path.join(folder, f"psr_{corner}.png"))
    figure.savefig(written[-1])
    pyplot.close(figure)

    noise = record["curves"]["noise"]
    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for name, values in noise.items():
        if name != "frequency":
            axis.loglog(noise["frequency"], [value * 1e9 for value in values], label=name,
                        linewidth=2 if name == "total" else 1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title(f"model output noise at 10 mA, {corner}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    written.append(os.path.join(folder, f"noise_{corner}.png"))
    figure.savefig(written[-1])
    pyplot.close(figure)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="model.json written by the model bench")
    parser.add_argument("folder", help="where the curves go")
    parser.add_argument("--noise-log", help="log of the noise bench at the same corner")
    parser.add_argument("--plots", choices=["try", "require"], default="try")
    args = parser.parse_args(argv)

    with open(args.record) as handle:
        record = json.load(handle)
    noise = read_noise_log(args.noise_log) if args.noise_log else None
    print_parameters(record)
    print_rows(record["figures"], noise)
    write_curves(record, args.folder)
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        message = "matplotlib is not installed for this python3, so the curves were written as CSV only"
        if args.plots == "require":
            print(f"error: {message}", file=sys.stderr)
            return 1
        print(f"\nnote: {message} ({args.folder})")
        return 0
    for path in plot_curves(record, args.folder):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
