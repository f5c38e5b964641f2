# ldo_ctrl timing for the OpenROAD flow

current_design ldo_ctrl

# TCLK from the tester
set period 250.0
create_clock -name tclk -period $period [get_ports tclk]

# The pins are driven through 1 kOhm with 10 ns edges. The 10 ns ramp is kept on TCLK as well,
# although it is far beyond the 1.5 ns that the clock buffer's Liberty tables cover.
set_input_transition 10.0 [get_ports {tclk tdi rst_n por_n}]

# The tester moves TDI at the falling TCLK edge, half a period ahead of the edge that samples it.
# The two pins' edges can be off by up to one ramp each way.
set_input_delay -clock tclk -clock_fall -max 10.0 [get_ports tdi]
set_input_delay -clock tclk -clock_fall -min -10.0 [get_ports tdi]

# rst_n comes from EN and the power-on reset with no relation to TCLK. Its release is synchronised
# inside, so only the recovery and removal checks behind the synchroniser are timed.
set_false_path -from [get_ports rst_n]

# por_n clears the trim register alone and is released unsynchronised. rst_n is low whenever por_n
# is, and the framer stays in reset for two edges after rst_n rises, so no load meets the release
# and each trim flip-flop's D equals its Q of 0.
set_false_path -from [get_ports por_n]

# SEL lines, the sink switches and the trim lines drive analog gates that settle over microseconds
set_load 0.02 [all_outputs]
set_output_delay -clock tclk -max 20.0 [all_outputs]
set_output_delay -clock tclk -min 0.0 [all_outputs]

# on-chip variation, 5 % each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
