# ==============================================================================
# config.mk : ORFS configuration of the control logic
# ==============================================================================

export DESIGN_NAME     = pitquad_ctrl
export DESIGN_NICKNAME = pitquad_ctrl
export PLATFORM        = sky130hd

export FLOW_DIR        := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT    := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under this name.
export PITQUAD_SDC        = $(FLOW_DIR)constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 55
export PLACE_DENSITY      = 0.70

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
export CTS_BUF_LIST       = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Port delays count from the clock tree's mean arrival, which exists only once
# the tree is built, so the repair after CTS runs from a script of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# ------------------------------------------------------------------------------
# Tie cell padding before each legalisation
# ------------------------------------------------------------------------------
export PRE_GLOBAL_PLACE_TCL            = $(FLOW_DIR)padding.tcl
export PRE_DETAIL_PLACE_TCL            = $(FLOW_DIR)padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_RESIZE_TCL                  = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL                     = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(FLOW_DIR)padding.tcl
