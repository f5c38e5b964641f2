#!/usr/bin/env python3
"""Datasheet curves in doc/ from the loop, droop and startup runs of make datasheet-plots."""
import argparse
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import droop  # noqa: E402
import loop_margin  # noqa: E402
import startup  # noqa: E402
from waveform import WaveformError, read_wrdata  # noqa: E402

LOOP_CORNER = "ss_hot"
LOOP_LOADS = [("100u", "100p"), ("10m", "100p"), ("100u", "20p"), ("10m", "20p")]
DROOP_CORNER = "ss_hot"
DROOP_CLOADS = ["20p", "100p"]
STARTUP_CORNERS = ["tt", "ss_hot"]
STARTUP_LOAD = ("10m", "100p")

FIGURE_SIZE = (5, 3.2)
# put before each plot's title; main sets it from --label
TITLE_LABEL = ""
DPI = 100


class PlotDataError(Exception):
    pass


# reading the runs

def run_folder(out, bench, corner, **at):
    """Folder of one run of signoff sim --out OUT/BENCH, named by corner and the --at values."""
    name = "_".join([corner] + [f"{key}_{at[key]}" for key in sorted(at)])
    folder = os.path.join(out, bench, "spec", bench, name)
    if not os.path.isdir(folder):
        raise PlotDataError(f"no run folder {folder}")
    return folder


def loop_curve(path):
    """Loop gain in dB and degrees from a loop.txt, with the post script's margins."""
    points = loop_margin.read_loop_file(path)
    freqs = [point[0] for point in points]
    gains = [loop_margin.loop_gain(tv, ti) for _, tv, ti in points]
    if any(gain == 0 for gain in gains):
        raise loop_margin.LoopDataError(f"{path}: loop gain of zero")
    crossover, phase_margin, gain_margin = loop_margin.margins(freqs, gains)
    return {
        "frequency": freqs,
        "magnitude_db": [20 * math.log10(abs(gain)) for gain in gains],
        "phase_deg": loop_margin.unwrapped_phase_deg(gains),
        "crossover": crossover,
        "phase_margin": phase_margin,
        "gain_margin": gain_margin,
    }


def droop_step_start(config):
    """Step start in seconds, the argument the droop bench gives its post script."""
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for bench in benches:
        if bench.get("name") == "droop":
            words = bench.get("post", "").split()
            try:
                return float(words[-1])
            except (IndexError, ValueError):
                raise PlotDataError(f"{config}: droop post {bench.get('post')!r} gives no step start") from None
    raise PlotDataError(f"{config}: no droop bench")


def droop_curve(path, step_start):
    wave = read_wrdata(path, ["time", "v(vout)"])
    undershoot, settle, before, final = droop.droop(wave["time"], wave["v(vout)"], step_start)
    return {"time": wave["time"], "vout": wave["v(vout)"], "undershoot": undershoot, "settle": settle,
            "before": before, "final": final}


def startup_curve(path):
    wave = read_wrdata(path, ["time", "v(en)", "v(vout)"])
    _, final, peak = startup.levels(wave["time"], wave["v(en)"], wave["v(vout)"])
    t_on = startup.startup_time(wave["time"], wave["v(en)"], wave["v(vout)"])
    return {"time": wave["time"], "en": wave["v(en)"], "vout": wave["v(vout)"], "t_on": t_on, "final": final,
            "peak": peak}


# plots

def amps(text):
    return "0.1 mA" if text == "100u" else text.replace("m", " mA")


def farads(text):
    return text.replace("p", " pF")


def save(figure, path, command):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/datasheet_plots.py", "Source": command})


def plot_loop(curves, path, command):
    from matplotlib import pyplot

    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    colors = {"100u": "tab:blue", "10m": "tab:red"}
    styles = {"100p": "-", "20p": "--"}
    for (iload, cload), curve in curves.items():
        label = (f"{amps(iload)}, {farads(cload)}: {curve['crossover'] / 1e6:.2f} MHz, "
                 f"PM {curve['phase_margin']:.0f}\u00b0")
        magnitude.semilogx(curve["frequency"], curve["magnitude_db"], styles[cload], color=colors[iload],
                           linewidth=1, label=label)
        phase.semilogx(curve["frequency"], curve["phase_deg"], styles[cload], color=colors[iload], linewidth=1)
        phase.plot([curve["crossover"]], [curve["phase_margin"] - 180], "o", color=colors[iload], markersize=3)
    magnitude.axhline(0, color="gray", linewidth=0.5)
    phase.axhline(-180, color="gray", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    magnitude.set_title(f"{TITLE_LABEL}loop bench, {LOOP_CORNER}: loop gain at 0.1 and 10 mA, 20 and 100 pF", fontsize=8)
    magnitude.legend(fontsize=5.5, loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(True, which="major", alpha=0.3)
        axis.tick_params(labelsize=7)
    save(figure, path, command)
    pyplot.close(figure)


def plot_droop(curves, step_start, path, command):
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=FIGURE_SIZE)
    for cload, curve in curves.items():
        # from 2 us before the step: the run also holds the start-up at its beginning
        window = [(time, value) for time, value in zip(curve["time"], curve["vout"]) if time >= step_start - 2e-6]
        label = f"{farads(cload)}: undershoot {curve['undershoot'] * 1e3:.0f} mV, settled in {curve['settle'] * 1e6:.2f} us"
        axis.plot([(time - step_start) * 1e6 for time, _ in window], [value for _, value in window],
                  "--" if cload == "20p" else "-", linewidth=1, zorder=3 if cload == "20p" else 2, label=label)
    axis.axvspan(0, 1, color="gray", alpha=0.15, label="load edge, 1 to 10 mA")
    axis.set_xlabel("time from the start of the step (us)", fontsize=8)
    axis.set_ylabel("VOUT (V)", fontsize=8)
    axis.set_title(f"{TITLE_LABEL}droop bench, {DROOP_CORNER}: 1 to 10 mA in 1 us, 20 and 100 pF", fontsize=8)
    axis.legend(fontsize=6, loc="lower right")
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=7)
    save(figure, path, command)
    pyplot.close(figure)


def plot_startup(curves, path, command):
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=FIGURE_SIZE)
    colors = {"tt": "tab:blue", "ss_hot": "tab:red"}
    for corner, curve in curves.items():
        times = [time * 1e6 for time in curve["time"]]
        axis.plot(times, curve["en"], ":", color=colors[corner], linewidth=1, label=f"EN, {corner}")
        axis.plot(times, curve["vout"], color=colors[corner], linewidth=1,
                  label=f"VOUT, {corner}: peak {curve['peak']:.2f} V, within 3 % in {curve['t_on'] * 1e6:.1f} us")
    slowest = max(curve["t_on"] for curve in curves.values())
    axis.set_xlim(0, max(10, 3 * slowest * 1e6))
    iload, cload = STARTUP_LOAD
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_ylabel("voltage (V)", fontsize=8)
    axis.set_title(f"{TITLE_LABEL}startup bench, tt and ss_hot: {amps(iload)}, {farads(cload)}", fontsize=8)
    axis.legend(fontsize=6, loc="lower right")
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=7)
    save(figure, path, command)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the signoff sim runs, one --out folder a bench in it")
    parser.add_argument("doc", help="where the PNGs go")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "ldo.toml"))
    parser.add_argument("--command", default="make datasheet-plots", help="recorded in each PNG")
    parser.add_argument("--prefix", default="", help="put before each PNG's name")
    parser.add_argument("--label", default="", help="put before each plot's title")
    args = parser.parse_args(argv)
    global TITLE_LABEL
    TITLE_LABEL = args.label

    try:
        loops = {(iload, cload): loop_curve(os.path.join(
                     run_folder(args.out, "loop", LOOP_CORNER, iload=iload, cload=cload), "loop.txt"))
                 for iload, cload in LOOP_LOADS}
        step_start = droop_step_start(args.config)
        droops = {cload: droop_curve(os.path.join(
                      run_folder(args.out, "droop", DROOP_CORNER, cload=cload), "wave.txt"), step_start)
                  for cload in DROOP_CLOADS}
        iload, cload = STARTUP_LOAD
        startups = {corner: startup_curve(os.path.join(
                        run_folder(args.out, "startup", corner, iload=iload, cload=cload), "wave.txt"))
                    for corner in STARTUP_CORNERS}
    except (OSError, PlotDataError, loop_margin.LoopDataError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")

    os.makedirs(args.doc, exist_ok=True)
    names = [args.prefix + name for name in ("loop_gain.png", "load_step.png", "startup.png")]
    plot_loop(loops, os.path.join(args.doc, names[0]), args.command)
    plot_droop(droops, step_start, os.path.join(args.doc, names[1]), args.command)
    plot_startup(startups, os.path.join(args.doc, names[2]), args.command)

    for (iload, cload), curve in loops.items():
        print(f"loop {LOOP_CORNER} iload={iload} cload={cload}: crossover {curve['crossover'] / 1e6:.4g} MHz, "
              f"phase margin {curve['phase_margin']:.4g} deg, gain margin {curve['gain_margin']:.4g} dB")
    for cload, curve in droops.items():
        print(f"droop {DROOP_CORNER} cload={cload}: undershoot {curve['undershoot'] * 1e3:.4g} mV, "
              f"settled in {curve['settle'] * 1e6:.4g} us")
    for corner, curve in startups.items():
        print(f"startup {corner} iload={iload} cload={cload}: VOUT {curve['final']:.4g} V, "
              f"peak {curve['peak']:.4g} V, within 3 % in {curve['t_on'] * 1e6:.4g} us")
    for name in names:
        print(f"wrote {os.path.join(args.doc, name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
