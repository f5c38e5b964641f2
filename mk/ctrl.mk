# Test controller: gate netlist, Icarus bench and transistor-level smoke run

CTRL_BUILD := build/ctrl
CTRL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_INSTANCE := xchip.xctrl

.PHONY: ctrl-netlist logic ctrl-smoke flow

CTRL_CHANNELS := $(CTRL_BUILD)/ldo_ctrl_channel.nodeset
CTRL_TRIM := $(CTRL_BUILD)/ldo_ctrl_trim.nodeset

ctrl-netlist: $(CTRL_BUILD)/ldo_ctrl.spice $(CTRL_BUILD)/ldo_ctrl_reset.nodeset $(CTRL_BUILD)/ldo_ctrl_test_state.ic $(CTRL_CHANNELS) $(CTRL_TRIM)

# abc can hang without a writable TMPDIR and a known TERM
$(CTRL_BUILD)/ldo_ctrl.json $(CTRL_BUILD)/ldo_ctrl.v &: rtl/ldo_ctrl.sv synth/ldo_ctrl.tcl $(CTRL_LIBERTY)
	@command -v yosys >/dev/null 2>&1 || { echo "ctrl-netlist: yosys not found" >&2; exit 1; }
	@mkdir -p $(CTRL_BUILD)
	rm -f $(CTRL_BUILD)/ldo_ctrl.json $(CTRL_BUILD)/ldo_ctrl.v
	TMPDIR=/tmp TERM=xterm yosys -q -l $(CTRL_BUILD)/yosys.log -c synth/ldo_ctrl.tcl

$(CTRL_BUILD)/ldo_ctrl.spice $(CTRL_BUILD)/ldo_ctrl_reset.nodeset $(CTRL_BUILD)/ldo_ctrl_test_state.ic $(CTRL_CHANNELS) $(CTRL_TRIM) &: $(CTRL_BUILD)/ldo_ctrl.json scripts/ctrl_netlist.py $(CTRL_CELLS)
	python3 scripts/ctrl_netlist.py $(CTRL_BUILD)/ldo_ctrl.json -o $(CTRL_BUILD)/ldo_ctrl.spice \
		--cells $(CTRL_CELLS) --nodeset $(CTRL_BUILD)/ldo_ctrl_reset.nodeset --instance $(CTRL_INSTANCE) \
		--test-state-ic $(CTRL_BUILD)/ldo_ctrl_test_state.ic \
		--channel-nodeset $(CTRL_CHANNELS) --trim-nodeset $(CTRL_TRIM)

logic:
	@command -v iverilog >/dev/null 2>&1 || { echo "logic: iverilog not found" >&2; exit 1; }
	bash tests/logic/run.sh

ctrl-smoke: $(CTRL_BUILD)/ldo_ctrl.spice $(CTRL_BUILD)/ldo_ctrl_reset.nodeset tests/logic/gate_smoke.sp scripts/frames.py
	@command -v ngspice >/dev/null 2>&1 || { echo "ctrl-smoke: ngspice not found" >&2; exit 1; }
	bash tests/logic/gate_smoke.sh

# the controller placed and routed by the stock OpenROAD flow, under build/flow
flow: $(CTRL_BUILD)/ldo_ctrl.v flow/run.sh flow/config.mk flow/constraint.sdc flow/flow_report.py
	bash flow/run.sh
