# ----------------------------------------------------------------------------
# config.mk      Flow configuration of cal_search on sky130hd
# ----------------------------------------------------------------------------

ifndef CAELTONE_ROOT
  $(error CAELTONE_ROOT must name the project root, as flow/run.sh sets it)
endif

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME        = cal_search
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CAELTONE_ROOT)/rtl/cal_search.sv
export SDC_FILE           = $(CAELTONE_ROOT)/flow/cal_search.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 2
export OR_SEED            = 7

# ============================================================================
# Corners
# ============================================================================

# The block runs from 1.62 to 1.98 V and -40 to 125 C. At 1.60 V these cells
# are slower at -40 C than at 100 C, so the cold library is the slow corner.
# 125 C has no Liberty, and 1.60 V is slightly below 1.62 V, which errs on
# the safe side. The fast library at 1.95 V is the highest supply the kit
# has, slightly under 1.98 V, and the hold margin covers the difference.
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ============================================================================
# Floorplan and placement
# ============================================================================

export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5 5 65 65
export PLACE_DENSITY      = 0.50
export IO_CONSTRAINTS     = $(CAELTONE_ROOT)/flow/io.tcl

# flow/run.sh writes the hooks into the work folder
export PRE_DETAIL_PLACE_TCL = $(WORK_HOME)/tie_padding.tcl
export PRE_CTS_TCL          = $(WORK_HOME)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WORK_HOME)/tie_padding.tcl

# ============================================================================
# Timing repair
# ============================================================================

# Port delays count from the mean clock arrival, which exists only once the
# tree is built. The stock repair after the tree is skipped, and the hook
# reads the SDC again before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/post_cts.tcl
export CAL_SEARCH_SDC         = $(CAELTONE_ROOT)/flow/cal_search.sdc
export HOLD_SLACK_MARGIN      = 0.10
export TNS_END_PERCENT        = 100
