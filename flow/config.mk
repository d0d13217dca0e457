# ------------------------------------------------------------------------------
# config.mk  ORFS design settings for luzem_control
# ------------------------------------------------------------------------------

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = luzem_control
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(RTL_DIR)/luzem_control.sv \
                            $(RTL_DIR)/luzem_encoder.sv \
                            $(RTL_DIR)/luzem_readout.sv
export SDC_FILE           = $(abspath $(FLOW_DIR)/luzem_control.sdc)
export LUZEM_SDC          = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit's own Liberty, so that the flow repairs against the views the
# bench times with
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES         = $(TYP_LIB_FILES)

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(abspath $(FLOW_DIR)/tracks.tcl)

# Timing-driven global placement aborts in OpenSTA's required-time search
# (RequiredCmp::requiredsSave, an index out of range) on this design
export GPL_TIMING_DRIVEN = 0

# ------------------------------------------------------------------------------
# Clock trees
# ------------------------------------------------------------------------------

# Liberty caps every net at a fanout of 8, clock nets included
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export CTS_BUF_LIST           = sg13g2_buf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(abspath $(FLOW_DIR)/post_cts.tcl)

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(abspath $(FLOW_DIR)/fastroute.tcl)

# Fillers without decaps go in ahead of detailed routing, which then routes
# around them
export FILL_CELLS           =
export PRE_DETAIL_ROUTE_TCL = $(abspath $(FLOW_DIR)/fill.tcl)
