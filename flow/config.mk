# ============================================================================
# config.mk  -  stock OpenROAD flow of the sequencer, sky130hd
# ============================================================================

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is read again after the clock tree, when SDC_FILE is no longer set.
export EPICOL_SDC_FILE    = $(FLOW_DIR)/sequencer.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The slow view lies just outside the logic supply's 1.62 to 1.98 V and -20
# to 85 C. The kit's fast views stop at 1.95 V, 30 mV inside the range.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree runs in post_cts.tcl, once the port delays can refer
# to the clock arrival at the registers.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded at every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/conb_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/conb_padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/conb_padding.tcl

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
