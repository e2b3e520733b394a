# Refresh sequencer in the stock flow

export DESIGN_NAME = refresh_seq
export PLATFORM = sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)/../rtl/refresh_seq.sv)
export SDC_FILE = $(FLOW_DESIGN_DIR)/refresh_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Keep the tie cell clear of its neighbours
export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DESIGN_DIR)/tie_padding.tcl
