# ==========================================================================
# config.mk: celsius_logic through the stock OpenROAD flow (sky130hd)
# ==========================================================================
# Read by $FLOW_HOME's Makefile as DESIGN_CONFIG; benches/flow.sh sets
# WORK_HOME so nothing is written under $FLOW_HOME.
CELSIUS_FLOW := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
CELSIUS_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = celsius_logic
export DESIGN_NICKNAME = celsius_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CELSIUS_FLOW)/../rtl/celsius_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CELSIUS_FLOW)/celsius_logic.sdc

# SDC_FILE is unset after floorplan: the tree's repair reads it by this name.
export CELSIUS_SDC  = $(CELSIUS_FLOW)/celsius_logic.sdc
export POST_CTS_TCL = $(CELSIUS_FLOW)/post_cts.tcl

# Both sign-off corners, repaired together.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELSIUS_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELSIUS_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 200 cells: a small square core, wide enough for the pins.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# Generated clocks exist only once the tree is built (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0
export TNS_END_PERCENT        = 100
