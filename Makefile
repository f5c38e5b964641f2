# tallrange-ldo build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

LOWDROP_CONFIG := signoff/lowdrop.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Only the zeros that the checks need: thirty-six ahead of the first frame, so that VOUT has come up
# through the soft start to within 6 mV of 1.2 V on every corner before the half microsecond ahead of
# its start bit that the judge reads, eight ahead of each later frame, sixteen after the frame for channel 0 (the sink's first
# step, ended by the next frame), twenty-four after channel 3 (a whole sink step for the replica
# read), six after the exit frame and six after the trim frame that loads code -1. The forced points
# that calibrate the sink read sit between the frames for channels 0 and 3 and their first sink
# steps, so they need no zeros of their own.
SYSTEM_FRAMES := idle:36 wrongkey:0110:0:1:1 idle:8 cut:5 idle:8 good:0:1:1 idle:16 good:1:0:1 idle:8 good:2:0:1 idle:8 good:3:1:1 idle:24 exit idle:6 trim:-1:0 idle:6
# The 0.1 V dropout version's soft start brings VOUT up in 10.7 us at tt and about 15 us on
# ss_cold at VIN of 1.3 V, so its system bench has seventy-two zeros ahead of the same frames.
LOWDROP_SYSTEM_FRAMES := idle:72 $(wordlist 2,$(words $(SYSTEM_FRAMES)),$(SYSTEM_FRAMES))
FRAMES := build/frames/sink.sp build/frames/system.sp build/frames/lowdrop_system.sp
TT_BENCHES := vout psr loop droop

.PHONY: all tools kit frames nodesets test pytest signoff lowdrop-signoff ldo-tt clean

all: kit ctrl-netlist frames nodesets layout-draw

include mk/ctrl.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk
include mk/plots.mk
include mk/tester.mk

# tool and kit checks
tools:
	@for tool in ngspice yosys iverilog vvp magic netgen klayout $(SIGNOFF) $(PYTHON); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool not found on PATH" >&2; exit 1; }; \
	done

kit:
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || \
	  { echo "error: sky130A not found under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@test -f $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice || \
	  { echo "error: sky130_fd_sc_hd not found under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

# each chip's operating point at tt, the whole-chip benches' Newton start
LDO_CELLS := $(foreach cell,ldo_ea ldo_pa ldo_buf ldo_pass ldo_mux ldo_sink ldo_por ldo_softstart ldo_trim,cells/$(cell).spice)
LOWDROP_CELLS := $(foreach cell,lowdrop_ea lowdrop_pa lowdrop_buf lowdrop_pass ldo_mux ldo_sink lowdrop_por lowdrop_softstart lowdrop_trim,cells/$(cell).spice)
NODESETS := build/nodesets/ldo_chip.nodeset build/nodesets/lowdrop_chip.nodeset

nodesets: $(NODESETS)

build/nodesets/ldo_chip.nodeset: scripts/chip_nodesets.py benches/vout.sp cells/ldo_top.spice cells/ldo_chip.spice $(LDO_CELLS) $(CTRL_BUILD)/ldo_ctrl.spice $(CTRL_BUILD)/ldo_ctrl_reset.nodeset
	@mkdir -p $(@D)
	$(PYTHON) scripts/chip_nodesets.py benches/vout.sp --cells $(LDO_CELLS) --vdd 1.6 1.95 --kit $(PDK_ROOT) -o $@

build/nodesets/lowdrop_chip.nodeset: scripts/chip_nodesets.py benches/lowdrop/vout.sp cells/lowdrop_top.spice cells/lowdrop_chip.spice $(LOWDROP_CELLS) $(CTRL_BUILD)/ldo_ctrl.spice $(CTRL_BUILD)/ldo_ctrl_reset.nodeset
	@mkdir -p $(@D)
	$(PYTHON) scripts/chip_nodesets.py benches/lowdrop/vout.sp --cells $(LOWDROP_CELLS) --vdd 1.3 1.95 --kit $(PDK_ROOT) -o $@

# TCLK and TDI sources of the test-mode benches
frames: $(FRAMES)

build/frames/sink.sp: scripts/frames.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) scripts/frames.py --start 1u --high '{vdd}' idle:12 good:3:1:1 idle:8 -o $@

build/frames/system.sp: scripts/frames.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) scripts/frames.py --start 1u --high '{vdd}' $(SYSTEM_FRAMES) -o $@

build/frames/lowdrop_system.sp: scripts/frames.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) scripts/frames.py --start 1u --high '{vdd}' $(LOWDROP_SYSTEM_FRAMES) -o $@

# the whole regulator at typical: VOUT, PSR, phase margin and droop
ldo-tt: tools kit all
	@for bench in $(TT_BENCHES); do \
	  $(SIGNOFF) sim signoff/ldo.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# what CI runs
test: tools kit all pytest logic signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed when all are done.
signoff:
	@echo "== pending (signoff/pending): rows, cells and faults not met or not built yet"
	@cat signoff/pending
	@mkdir -p build/signoff-logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); $(SIGNOFF) run $$config > build/signoff-logs/$$name.log 2>&1; rc=$$?; \
	    echo "signoff run $$config: exit $$rc after $$(( $$(date +%s) - start )) s" >> build/signoff-logs/$$name.log; \
	    exit $$rc ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# the 0.1 V dropout version's sign-off, on its own
lowdrop-signoff: tools kit all
	$(SIGNOFF) run $(LOWDROP_CONFIG)

clean:
	rm -rf build
