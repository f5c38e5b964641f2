"""Tests of the reset bench (tests/logic/reset.sh) with stand-in controllers of known behaviour."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reset"

# falling TCLK edges sampled from the reset to the end of the bench
SAMPLES = 147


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
    # no unknown output, but the good frame's three checks see idle outputs, and the trim frame's
    # check and the two checks in and after the EN reset see the reset code
    assert figures(run_bench(tmp_path, CASES / "idle_outputs.v")) == {
        "wrong_outputs": 6, "unknown_outputs": 0}


def test_unknown_output_counts_every_sample(tmp_path):
    assert figures(run_bench(tmp_path, CASES / "unknown_sink_en.v"))["unknown_outputs"] == SAMPLES


def test_floating_outputs_count_each_bit(tmp_path):
    assert figures(run_bench(tmp_path, CASES / "floating_sel.v"))["unknown_outputs"] == 4 * SAMPLES


def test_unknown_between_samples_is_counted(tmp_path):
    assert figures(run_bench(tmp_path, CASES / "unknown_pulse.v"))["unknown_outputs"] == 1


def controller_copy(tmp_path, patch=None):
    """The controller's RTL copied under tmp_path, with a patch from the cases applied."""
    copy = tmp_path / "copy" / "rtl" / "ldo_ctrl.sv"
    copy.parent.mkdir(parents=True)
    copy.write_text((ROOT / "rtl" / "ldo_ctrl.sv").read_text())
    if patch:
        result = subprocess.run(["patch", "-p1", "--forward", "-i", str(CASES / patch)],
                                cwd=tmp_path / "copy", capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
    return copy


def test_controller_rtl_passes(tmp_path):
    assert figures(run_bench(tmp_path, controller_copy(tmp_path))) == {
        "wrong_outputs": 0, "unknown_outputs": 0}


def test_trim_reset_by_en_fails(tmp_path):
    # the code is gone in the EN reset and after it
    result = run_bench(tmp_path, controller_copy(tmp_path, "trim_reset_by_rst_n.patch"))
    assert figures(result) == {"wrong_outputs": 2, "unknown_outputs": 0}
    assert "wrong trim in the EN reset" in result.stderr
    assert "wrong trim after the EN reset" in result.stderr


@pytest.mark.parametrize("netlist", ["known_start.v", "early_finish.v", "garbled.v", "missing.v"])
def test_bad_run_fails(tmp_path, netlist):
    result = run_bench(tmp_path, CASES / netlist)
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


def test_missing_kit_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "idle_outputs.v", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "cell models not found" in result.stderr
