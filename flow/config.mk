# Counter flow settings

COUNTER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COUNTER_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = js_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/js_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COUNTER_ROOT)/flow/js_counter.sdc

# Keep the SDC reachable after CTS, where the flow has unset SDC_FILE
export COUNTER_SDC = $(SDC_FILE)

# Time both Liberty extremes of the logic supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(COUNTER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(COUNTER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Leave abc out of the generic synthesis, which turns adders into slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 40
export OR_SEED = 1

# Repair after the tree, with port budgets taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Keep tie cells clear of their neighbours at every legalisation
export PRE_DETAIL_PLACE_TCL = $(COUNTER_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(COUNTER_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(COUNTER_ROOT)/flow/tie_padding.tcl
