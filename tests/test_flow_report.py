"""Tests of flow/flow_report.py on excerpts of the flow's route log and final report."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "flow_report.py")
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)


def text(name):
    return (CASES / name).read_text()


def test_violations_left_when_routing_completed():
    assert flow_report.route_violations(text("route_clean.log")) == 0
    # 43, then 1, then 3: the last count is the result, not the least or the most
    assert flow_report.route_violations(text("route_left.log")) == 3


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log", "route_no_count.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text(name))


@pytest.mark.parametrize("name", ["finish_async_first.rpt", "finish_tclk_first.rpt"])
def test_worst_slack_in_either_order(name):
    report = text(name)
    assert flow_report.worst_slack(report, "max") == pytest.approx(114.36)
    # the reg-to-reg section's 0.05 ns is a different report and must not be read
    assert flow_report.worst_slack(report, "min") == pytest.approx(0.19)


def test_violated_hold_keeps_its_sign():
    assert flow_report.worst_slack(text("finish_hold_violated.rpt"), "min") == pytest.approx(-0.12)


@pytest.mark.parametrize("name, delay", [
    ("finish_no_hold.rpt", "min"),
    ("finish_cut.rpt", "min"),
    ("finish_garbled.rpt", "max"),
])
def test_bad_final_report_fails(name, delay):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text(name), delay)


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow_report.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_figures_printed():
    result = run(CASES / "route_left.log", CASES / "finish_hold_violated.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 3", "setup_slack_ns = 114.36", "hold_slack_ns = -0.12"]


@pytest.mark.parametrize("route, final", [
    ("missing.log", "finish_async_first.rpt"),
    ("route_clean.log", "missing.rpt"),
    ("route_clean.log", "finish_garbled.rpt"),
])
def test_missing_or_garbled_input_exits_nonzero(route, final):
    result = run(CASES / route, CASES / final)
    assert result.returncode != 0
    assert result.stdout == ""
