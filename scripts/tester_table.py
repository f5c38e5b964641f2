#!/usr/bin/env python3
"""Table of the production read, one row a corner, from the tester bench's signoff sim folders.

Usage: tester_table.py FOLDER...  Each FOLDER is the --out of one corner's run and is named after it.
"""
import os
import re
import sys

FIGURES = ["droop_mv", "sink_read_ma", "sink_true_ma", "sink_error_pct", "replica_path_kohm",
           "replica_kohm", "switch_kohm", "replica_true_kohm", "switch_true_kohm",
           "replica_ratio_error_pct", "sink_miss"]


class TableError(Exception):
    pass


def read_figures(folder):
    """Figures printed by the post script of the run in folder."""
    corner = os.path.basename(os.path.normpath(folder))
    path = os.path.join(folder, "spec", "tester", corner, "post.log")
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
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return corner, figures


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
    if len(argv) < 2:
        print("usage: tester_table.py FOLDER...", file=sys.stderr)
        return 2
    try:
        rows = [read_figures(folder) for folder in argv[1:]]
    except (OSError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    for corner, figures in rows:
        if figures["sink_miss"]:
            print(f"miss at {corner}: the sink read is {figures['sink_error_pct']:+.1f} % from the true current")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
