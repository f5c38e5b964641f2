"""Design constants that the bench post scripts judge against."""

VOUT_NOMINAL = 1.2
VOUT_BAND = 0.03

SINK_NOMINAL_A = 5e-3
SINK_BAND = 0.25
SINK_RATIO = 500
# TCLK periods between SINK_ON edges in test mode
SINK_CYCLES = 16
