"""Tests of the reset bench (tests/logic/reset.sh) with stand-in controllers of known behaviour."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reset"

# falling TCLK edges sampled from the reset to the end of the bench
SAMPLES = 97


def run_bench(tmp_path, netlist, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), RESET_NETLIST=str(netlist))
    env.update(environment)
    return subprocess.run(["bash", "tests/logic/reset.sh"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    assert set(found) == {"wrong_outputs", "unknown_outputs"}
    samples = re.search(r"reset bench: (\d+) samples", result.stderr)
    assert samples and int(samples.group(1)) == SAMPLES
    return {name: int(value) for name, value in found.items()}


def test_known_low_outputs_count_nothing(tmp_path):
    # no unknown output, but the good frame's three checks see idle outputs
    assert figures(run_bench(tmp_path, CASES / "idle_outputs.v")) == {
        "wrong_outputs": 3, "unknown_outputs": 0}


def test_unknown_output_counts_every_sample(tmp_path):
    assert figures(run_bench(tmp_path, CASES / "unknown_sink_en.v"))["unknown_outputs"] == SAMPLES


def test_floating_outputs_count_each_bit(tmp_path):
    assert figures(run_bench(tmp_path, CASES / "floating_sel.v"))["unknown_outputs"] == 4 * SAMPLES


def test_unknown_between_samples_is_counted(tmp_path):
    assert figures(run_bench(tmp_path, CASES / "unknown_pulse.v"))["unknown_outputs"] == 1


@pytest.mark.parametrize("netlist", ["known_start.v", "early_finish.v", "garbled.v", "missing.v"])
def test_bad_run_fails(tmp_path, netlist):
    result = run_bench(tmp_path, CASES / netlist)
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


def test_missing_kit_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "idle_outputs.v", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "cell models not found" in result.stderr
