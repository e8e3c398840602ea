# ----------------------------------------------------------------------------
# config.mk    stock-flow settings for figmar_bist
# ----------------------------------------------------------------------------
# FLOW_SOURCE is the copy of rtl/ and flow/ that flow.py makes in its work
# folder, so that the run never reads the tracked files while they change.

export DESIGN_NAME        = figmar_bist
export DESIGN_NICKNAME    = figmar_bist
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCE)/rtl/march_c.sv $(FLOW_SOURCE)/rtl/figmar_bist.sv
export SDC_FILE           = $(FLOW_SOURCE)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_SOURCE)/flow/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The kit's Liberty limits fanout to 8, and that binds the tree too.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_SOURCE)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/flow/corner_slack.tcl
