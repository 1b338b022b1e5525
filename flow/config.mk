LOFIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LOFIC_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = lofic_ctrl
export DESIGN_NICKNAME = lofic_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(LOFIC_ROOT)/rtl/lofic_ctrl.sv
export SDC_FILE      = $(LOFIC_ROOT)/flow/constraint.sdc

# CORNERS
# The slow view is ss at -40 C and 1.60 V, the kit's nearest below VDDL's 1.62 V minimum.
# At that supply ss is slower cold than at 100 C. The fast view is ff at -40 C and 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LOFIC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LOFIC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
# The stock repair after the tree would use the port budgets of the ideal clock, so it is
# skipped, and post_cts.tcl sources the SDC again on the built tree before repairing.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOFIC_ROOT)/flow/post_cts.tcl
export LOFIC_SDC              = $(SDC_FILE)

# REPORTS
export POST_FINAL_REPORT_TCL = $(LOFIC_ROOT)/flow/corner_slack.tcl

export NUM_CORES ?= 2
