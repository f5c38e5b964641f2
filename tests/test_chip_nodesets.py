"""Nodesets as straight lines in the supply (scripts/chip_nodesets.py), on made-up solutions."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import chip_nodesets  # noqa: E402

RAW = """Title: made up
Plotname: Operating Point
No. Variables: 4
No. Points: 1
Variables:
	0	v(vin)	voltage
	1	v(xchip.xtop.vg)	voltage
	2	i(vin)	current
	3	v(m.xchip.xtop.xpass.xmp.body)	voltage
Values:
 0	1.6
	0.9
	-0.01
	0.3
"""


def test_lines_pass_through_both_solutions():
    text = chip_nodesets.lines_in_supply({"vin": 1.6, "vg": 0.9, "vout": 1.2},
                                         {"vin": 1.95, "vg": 1.3, "vout": 1.19}, 1.6, 1.95)
    lines = dict(line.split(" ", 1)[1].split("=", 1) for line in text.splitlines())
    for node, low, high in (("vin", 1.6, 1.95), ("vg", 0.9, 1.3), ("vout", 1.2, 1.19)):
        expression = lines[f"v({node})"].strip("{}")
        assert eval(expression, {"vdd": 1.6}) == pytest.approx(low, abs=1e-4)
        assert eval(expression, {"vdd": 1.95}) == pytest.approx(high, abs=1e-4)


def test_solutions_with_other_nodes_are_refused():
    with pytest.raises(chip_nodesets.NodesetError, match="different nodes"):
        chip_nodesets.lines_in_supply({"a": 1.0}, {"b": 1.0}, 1.6, 1.95)


def test_supplies_in_the_wrong_order_are_refused():
    with pytest.raises(chip_nodesets.NodesetError, match="not rising"):
        chip_nodesets.lines_in_supply({"a": 1.0}, {"a": 1.0}, 1.95, 1.6)


def test_raw_keeps_node_voltages_only(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert chip_nodesets.read_raw(str(path)) == {"vin": 1.6, "xchip.xtop.vg": 0.9}


def test_a_short_raw_is_refused(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.replace("\t-0.01\n\t0.3\n", ""))
    with pytest.raises(chip_nodesets.NodesetError, match="2 values for 4 variables"):
        chip_nodesets.read_raw(str(path))


def test_nodes_inside_kit_devices_are_left_out():
    solution = {"vout": 1.2, "xchip.xtop.xea.ve": 0.6, "xchip.xtop.xea.xrib.rb": 0.7,
                "xchip.xctrl.xreg.a_1108_47#": 0.0}
    text = chip_nodesets.lines_in_supply(solution, solution, 1.6, 1.95)
    assert "xrib" not in text
    assert text.count(".nodeset") == 3
