#======================================================================
# config.mk    ORFS setup of trim_sar on sky130hd
#======================================================================

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)
KIT_LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#----------------------------------------------------------------------
# design
#----------------------------------------------------------------------
export DESIGN_NAME        = trim_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCES)/trim_sar.sdc

# SDC_FILE is no longer set when POST_CTS_TCL runs.
export TRIM_SAR_SDC       = $(SDC_FILE)

#----------------------------------------------------------------------
# corners
#----------------------------------------------------------------------
# The stock flow repairs the typical corner alone unless it is given
# both ends. The slow end is the cold one, because the kit's cells are
# slower at -40 C than at 100 C at 1.60 V. The kit has no view at the
# macro's 1.98 V, so the fast end is 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

#----------------------------------------------------------------------
# floorplan and placement
#----------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

#----------------------------------------------------------------------
# timing repair
#----------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The tree is built with ideal port budgets in force. Repair runs in
# POST_CTS_TCL instead, once the SDC has been read again with the
# clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCES)/post_cts.tcl

# conb_1 keeps one site clear on each side through every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_SOURCES)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_SOURCES)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCES)/padding.tcl
