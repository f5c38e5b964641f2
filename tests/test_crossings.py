import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LIMITS = """kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.6
temp = 85

[[spec]]
name = "iq"
figure = "iq.iq_ua"
max = 250
corners = ["tt"]
"""

CONFIG = """include = "{limits}"

[[spec]]
name = "own"
figure = "x.y"
max = 1
corners = ["tt"]
"""


def test_corners_replaced(tmp_path):
    limits = tmp_path / "ldo.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "ldo.toml"
    config.write_text(CONFIG.format(limits=limits))
    out = crossings.write(str(config), str(tmp_path / "out"))

    copied = tomllib.loads((tmp_path / "out" / "ldo.limits.toml").read_text())
    names = [corner["name"] for corner in copied["corner"]]
    assert names == [name for name, *_ in crossings.CROSSINGS]
    assert copied["corner"][0] == {"name": "ff_low_hot", "process": "ff", "vdd": 1.6, "temp": 85,
                                   "res": "low", "cap": "low"}
    assert copied["spec"][0]["corners"] == names

    body = tomllib.loads(Path(out).read_text())
    assert body["include"] == str(tmp_path / "out" / "ldo.limits.toml")
    assert body["spec"][0]["corners"] == names


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "ldo.limits.toml"
    limits.write_text('kind = "models"\n')
    config = tmp_path / "ldo.toml"
    config.write_text(CONFIG.format(limits=limits))
    with pytest.raises(crossings.CrossingError, match="no \\[\\[corner\\]\\] tables"):
        crossings.write(str(config), str(tmp_path / "out"))


def test_missing_limits_fail(tmp_path):
    config = tmp_path / "ldo.toml"
    config.write_text(CONFIG.format(limits=tmp_path / "absent.toml"))
    assert crossings.main([str(config), str(tmp_path / "out")]) == 1


def test_garbled_config_fails(tmp_path):
    config = tmp_path / "ldo.toml"
    config.write_text("include = [\n")
    assert crossings.main([str(config), str(tmp_path / "out")]) == 1
