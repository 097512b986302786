# ==============================================================================
# config.mk: ORFS settings of the Telcyc controller
# ==============================================================================

TELCYC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = telcyc_ctrl
export DESIGN_NICKNAME    = telcyc_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(TELCYC_ROOT)/rtl/telcyc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TELCYC_ROOT)/flow/constraint.sdc
export TELCYC_SDC         = $(SDC_FILE)

# ABC takes the period in ps, which the stock parser can't read from this SDC
export ABC_CLOCK_PERIOD_IN_PS = 125000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.45

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# The port budgets count from the tree's mean arrival, so the SDC is read again
# once the tree is built and the repair runs from post_cts.tcl instead.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TELCYC_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(TELCYC_ROOT)/flow/slack_report.tcl
