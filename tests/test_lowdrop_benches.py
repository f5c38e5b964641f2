"""The 0.1 V dropout version's generated benches match their generator and the first version's decks."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_generated_decks_are_current():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "lowdrop_benches.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_generated_decks_name_the_version_chip():
    for name in ["vout", "psr", "droop", "noise", "iq", "startup", "system"]:
        text = (ROOT / "benches" / "lowdrop" / f"{name}.sp").read_text()
        assert ".include ../../cells/lowdrop_chip.spice" in text, name
        assert " lowdrop_chip\n" in text, name
        assert "ldo_chip" not in text.replace("lowdrop_chip", ""), name
