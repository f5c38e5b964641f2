"""The operating-point bench's lookup of schematic devices in an extracted netlist, on made-up
netlists."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "lowdrop"))

import op  # noqa: E402

SCHEMATIC = """.subckt amp VIN VSS NB IN OUT
XMT tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
XM1 OUT IN tail VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=4
XML OUT OUT VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1
.ends amp
"""

# fingers split, drain and source swapped on some, devices renumbered, a dummy and a capacitor
EXTRACTED = """.subckt amp VIN VSS NB IN OUT
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
X1 tail IN OUT VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
X2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X3 OUT IN tail VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
X4 VSS NB tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4
X5 OUT OUT VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1
.ends amp
"""


@pytest.mark.parametrize("device, model, found", [
    ("xmt", "sky130_fd_pr__nfet_01v8", "x4"),
    ("xm1", "sky130_fd_pr__nfet_03v3_nvt", "x1"),
    ("xml", "sky130_fd_pr__pfet_01v8_lvt", "x5"),
])
def test_each_device_is_found_by_its_nets(device, model, found):
    schematic = op.subcircuits(SCHEMATIC)
    assert op.find_device(schematic, op.subcircuits(EXTRACTED), "amp", device, model) == found


def test_a_device_on_other_nets_is_not_taken():
    extracted = op.subcircuits(EXTRACTED.replace("X4 VSS NB tail", "X4 VSS IN tail"))
    with pytest.raises(op.BenchError, match="no sky130_fd_pr__nfet_01v8 with gate nb"):
        op.find_device(op.subcircuits(SCHEMATIC), extracted, "amp", "xmt", "sky130_fd_pr__nfet_01v8")


def test_a_device_missing_from_the_schematic_is_refused():
    with pytest.raises(op.BenchError, match="no sky130_fd_pr__nfet_01v8 named xmx"):
        op.find_device(op.subcircuits(SCHEMATIC), op.subcircuits(EXTRACTED), "amp", "xmx",
                       "sky130_fd_pr__nfet_01v8")


def test_references_move_onto_the_extracted_devices():
    deck = "let a = @m.xchip.xtop.xamp.xm1.msky130_fd_pr__nfet_03v3_nvt[vds]\n"
    text = op.rewrite(deck, op.subcircuits(SCHEMATIC), op.subcircuits(EXTRACTED), {"xamp": "amp"})
    assert text == "let a = @m.xchip.xtop.xamp.x1.msky130_fd_pr__nfet_03v3_nvt[vds]\n"


def test_an_unknown_instance_is_refused():
    deck = "let a = @m.xchip.xtop.xother.xm1.msky130_fd_pr__nfet_03v3_nvt[vds]\n"
    with pytest.raises(op.BenchError, match="no instance xother"):
        op.rewrite(deck, op.subcircuits(SCHEMATIC), op.subcircuits(EXTRACTED), {"xamp": "amp"})
