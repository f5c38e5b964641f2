#!/usr/bin/env python3
"""Tables of the production reads, one row a corner, from the tester benches' signoff sim folders.

Usage: tester_table.py FOLDER... [--trim FOLDER...]  Each FOLDER is the --out of one corner's run
of the tester bench, or after --trim of the tester_trim bench, and is named after the corner.
"""
import os
import re
import sys

FIGURES = ["droop_mv", "sink_read_ma", "sink_true_ma", "sink_error_pct", "replica_path_kohm",
           "replica_kohm", "switch_kohm", "replica_true_kohm", "switch_true_kohm",
           "replica_ratio_error_pct", "sink_miss"]


TRIM_FIGURES = ["code_found", "code_true", "null_from_pins", "null_from_transistors", "vout_step_mv"]


class TableError(Exception):
    pass


def parse(path, names):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: {match.group(1)} is not a number ({match.group(2)})") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return figures


def read_trim(folder):
    """Figures of each planted offset's run of tester_trim in folder, by the offset's text."""
    corner = os.path.basename(os.path.normpath(folder))
    base = os.path.join(folder, "spec", "tester_trim")
    runs = sorted(name for name in os.listdir(base) if name.startswith(corner + "_plant_"))
    if not runs:
        raise TableError(f"{base}: no run of {corner}")
    return [(corner, name[len(corner) + len("_plant_"):],
             parse(os.path.join(base, name, "command.log"), TRIM_FIGURES)) for name in runs]


def trim_table(rows):
    lines = ["| Corner | VREF2 planted | Code from the pins | Code from the transistors | "
             "Null from the pins / transistors | Step at VOUT (mV) | Read |",
             "|---|---|---|---|---|---|---|"]
    for corner, plant, figures in rows:
        miss = abs(figures["code_found"] - figures["code_true"]) > 1
        lines.append(
            f"| {corner} | {plant} | {figures['code_found']:+.0f} | {figures['code_true']:+.0f} | "
            f"{figures['null_from_pins']:+.2f} / {figures['null_from_transistors']:+.2f} | "
            f"{figures['vout_step_mv']:.2f} | {'MISS' if miss else 'within one step'} |")
    return "\n".join(lines)


def read_figures(folder):
    """Figures printed by the post script of the run in folder."""
    corner = os.path.basename(os.path.normpath(folder))
    return corner, parse(os.path.join(folder, "spec", "tester", corner, "post.log"), FIGURES)


def table(rows):
    lines = ["| Corner | Droop (mV) | Sink read (mA) | True sink (mA) | Read error (%) | "
             "Replica R read / true (kOhm) | Switch R read / true (kOhm) | Read |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, figures in rows:
        lines.append(
            f"| {corner} | {figures['droop_mv']:.1f} | {figures['sink_read_ma']:.3f} | "
            f"{figures['sink_true_ma']:.3f} | {figures['sink_error_pct']:+.1f} | "
            f"{figures['replica_kohm']:.2f} / {figures['replica_true_kohm']:.2f} | "
            f"{figures['switch_kohm']:.2f} / {figures['switch_true_kohm']:.2f} | "
            f"{'MISS' if figures['sink_miss'] else 'within 10 %'} |")
    return "\n".join(lines)


def main(argv):
    folders = argv[1:]
    trim_folders = []
    if "--trim" in folders:
        at = folders.index("--trim")
        folders, trim_folders = folders[:at], folders[at + 1:]
    if not folders and not trim_folders:
        print("usage: tester_table.py FOLDER... [--trim FOLDER...]", file=sys.stderr)
        return 2
    try:
        rows = [read_figures(folder) for folder in folders]
        trim_rows = [row for folder in trim_folders for row in read_trim(folder)]
    except (OSError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if rows:
        print(table(rows))
    if trim_rows:
        print()
        print(trim_table(trim_rows))
    for corner, figures in rows:
        if figures["sink_miss"]:
            print(f"miss at {corner}: the sink read is {figures['sink_error_pct']:+.1f} % from the true current")
    for corner, plant, figures in trim_rows:
        if abs(figures["code_found"] - figures["code_true"]) > 1:
            print(f"miss at {corner} with VREF2 {plant}: code {figures['code_found']:+.0f} from the pins, "
                  f"{figures['code_true']:+.0f} from the transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
