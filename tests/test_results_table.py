"""Known-answer tests of the README results table."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "results_table.py")


def run(args):
    return subprocess.run([sys.executable, SCRIPT] + args, capture_output=True, text=True)


def make_run(folder, values):
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (folder / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| gain at DC | at least 40 | 41 | dB | ss_cold | 41 | 50 | met on the schematic |\n")


def test_rows_by_corner(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text('[[spec]]\nname = "gain"\nabout = "gain at DC"\nfigure = "ac.gain_db"\nmin = 40\nunit = "dB"\n'
                      '[[spec]]\nname = "phase"\nfigure = "ac.pm_deg"\nmin = 45\n')
    make_run(tmp_path, "gain,tt cload=1p,50,dB,schematic\ngain,ss_cold cload=1p,41,dB,schematic\n"
                       "gain,ss_cold cload=2p,43,dB,schematic\n")
    result = run([str(tmp_path), "run X", str(config)])
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    gain = next(line for line in lines if line.startswith("| gain |"))
    assert gain == "| gain | >= 40 | dB | 50 | 41 to 43 | not run | not run | schematic | met on the schematic |"
    phase = next(line for line in lines if line.startswith("| phase |"))
    assert "not in the run's table" in phase and phase.count("not run") == 4


def test_garbled_values_fail(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 40\n')
    make_run(tmp_path, "gain,tt,fifty,dB,schematic\n")
    result = run([str(tmp_path), "run X", str(config)])
    assert result.returncode != 0 and "| gain |" not in result.stdout
    missing = run([str(tmp_path / "nowhere"), "run X", str(config)])
    assert missing.returncode != 0
