# ldo_ctrl on sky130hd, placed and routed from the project's own gate netlist

export DESIGN_NAME = ldo_ctrl
export DESIGN_NICKNAME = ldo_ctrl
export PLATFORM = sky130hd

LDO_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LDO_SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The SPICE netlist of the controller is written from this same synthesis, so the flow places
# exactly those gates instead of synthesising the RTL a second time.
export SYNTH_NETLIST_FILES = $(LDO_CTRL_NETLIST)
export SDC_FILE = $(LDO_FLOW_DIR)constraint.sdc

# slow and fast corners for repair and reports
export CORNERS = slow fast
# flow/run.sh names the slow corner: ss_100C_1v60 for the first version, ss_n40C_1v28 for the
# 0.1 V dropout version
LDO_SLOW_CORNER ?= ss_100C_1v60
export SLOW_LIB_FILES = $(LDO_SC_LIB)/sky130_fd_sc_hd__$(LDO_SLOW_CORNER).lib
export FAST_LIB_FILES = $(LDO_SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
