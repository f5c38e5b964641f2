"""Known-answer tests of the node sums in scripts/kit_cell_caps.py."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

from kit_cell_caps import node_caps  # noqa: E402


def test_sums_every_capacitor_on_a_node_in_femtofarads():
    text = "X0 a b c d nfet w=1\nC0 a b 0.5f\nC1 a VGND 2f\nC2 b VGND 300a\nC3 a b 0\n"
    caps = node_caps(text)
    assert caps["a"] == pytest.approx(2.5)
    assert caps["b"] == pytest.approx(0.8)
    assert caps["VGND"] == pytest.approx(2.3)


def test_a_value_in_farads_or_picofarads_keeps_its_scale():
    caps = node_caps("C0 a VGND 1e-15\nC1 b VGND 0.002p\n")
    assert caps["a"] == pytest.approx(1.0)
    assert caps["b"] == pytest.approx(2.0)


@pytest.mark.parametrize("line", ["C0 a VGND", "C0 a VGND big"])
def test_a_capacitor_line_it_cannot_read_fails(line):
    with pytest.raises(ValueError):
        node_caps(line + "\n")
