#!/usr/bin/env python3
"""Route violations and worst slacks from the OpenROAD flow's detailed-route log and final report."""

import argparse
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTING_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
SECTION = re.compile(r"^\S+ report_checks -path_delay (min|max)\s*$")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def route_violations(text):
    """Violations left when detailed routing completed: the last count ahead of DRT-0198."""
    count = None
    for line in text.splitlines():
        if ROUTING_DONE.match(line):
            if count is None:
                raise ReportError("detailed routing completed without a violation count")
            return count
        if "Number of violations" in line:
            match = VIOLATIONS.match(line)
            if not match:
                raise ReportError(f"unreadable violation count: {line.strip()}")
            count = int(match.group(1))
    raise ReportError("the route log has no 'Complete detail routing' line")


def path_slacks(text, delay):
    """Slack of each path in the report_checks -path_delay DELAY section (min or max)."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if (match := SECTION.match(line)) and match.group(1) == delay]
    if len(starts) != 1:
        raise ReportError(f"expected one report_checks -path_delay {delay} section, found {len(starts)}")

    section = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("====="):
            break
        section.append(line)

    paths = sum(1 for line in section if line.startswith("Startpoint:"))
    slacks = []
    for line in section:
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"unreadable slack line: {line.strip()}")
            slacks.append(float(match.group(1)))
    if not slacks:
        raise ReportError(f"no path in the report_checks -path_delay {delay} section")
    if len(slacks) != paths:
        raise ReportError(f"{paths} paths but {len(slacks)} slack lines in the {delay} section")
    return slacks


def worst_slack(text, delay):
    return min(path_slacks(text, delay))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route_log", help="5_2_route.log")
    parser.add_argument("final_report", help="6_finish.rpt")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read_text(args.route_log))
        report = read_text(args.final_report)
        setup = worst_slack(report, "max")
        hold = worst_slack(report, "min")
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
