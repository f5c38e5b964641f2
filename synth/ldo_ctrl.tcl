# ldo_ctrl to sky130_fd_sc_hd at tt, run from the project root by yosys -c
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
    error "sky130_fd_sc_hd liberty not found under PDK_ROOT: $liberty"
}

read_liberty -lib $liberty
read_slang rtl/ldo_ctrl.sv
hierarchy -check -top ldo_ctrl
synth -top ldo_ctrl -flatten

# Probe, lpflow, zero-drive, clock and delay cells are not for synthesis in this kit, and the
# reset-state nodesets only know the plain reset flip-flop.
dfflibmap -liberty $liberty -dont_use *probe* -dont_use *lpflow* -dont_use *_0 -dont_use *clk* \
    -dont_use *dly* -dont_use *sdf* -dont_use *edf* -dont_use *dfrbp* -dont_use *dfsbp* \
    -dont_use *dfbb* -dont_use *dfrtn* -dont_use *dl*
abc -liberty $liberty -dont_use *probe* -dont_use *lpflow* -dont_use *_0 -dont_use *clk* \
    -dont_use *dly* -dont_use *xor3* -dont_use *xnor3* -dont_use *mux4_4 -dont_use *buf_16 \
    -dont_use *fa_4 -dont_use *einv* -dont_use *ha_* -dont_use *fah* -dont_use *maj3* -dont_use *mux2i*
opt_clean -purge

# TCLK comes from the pin with 10 ns edges, far slower than the 1.5 ns max_transition the
# flip-flops are characterised for, so one clock buffer drives every clock pin with a sharp edge.
# The liberty cells carry no clkbuf_sink mark, so it is set on the flip-flops' clock pins here.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A

# constants through the tie cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# flip-flops named after their register, other cells and nets numbered
# (yosys rename by its full name, because -import leaves the Tcl command of that name)
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__df*
yosys rename -enumerate -pattern g% t:* t:sky130_fd_sc_hd__df* %d
yosys rename -enumerate -pattern n% w:*
yosys rename -unescape

check -assert
stat -liberty $liberty

write_json build/ctrl/ldo_ctrl.json
write_verilog -noattr build/ctrl/ldo_ctrl.v
