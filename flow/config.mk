# =============================================================================
# config.mk  ORFS design configuration of trim_search
# =============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_search.sv
export SDC_FILE      = $(FLOW_DIR)/trim_search.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The kit's own Liberty is one revision newer than the platform's copy and
# names its footprints differently, so all three views come from the kit to
# keep footprint matching consistent.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# The SDC sets its period through a variable, which the platform's own
# search for the synthesis period cannot read.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# The power ring drops a via stack from Metal1 to TopMetal1 at every row
# end on the left and right edges. A Metal3 pin there was left with a
# spacing violation that detailed routing never cleared, so the pins go
# on the top and bottom edges only.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, the clock nets included.
# The leaves are held to it by the cluster size. At 100 um the tree of
# clk_ref got no buffer above its 16 leaf buffers and its root drove all
# of them, so the buffer distance is 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Hold is repaired 100 ps past zero because the flow estimates wires
# before routing and its last slack can differ from an independent STA
# run by a few tens of picoseconds.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# -----------------------------------------------------------------------------
# Routing and finish
# -----------------------------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL   = $(FLOW_DIR)/place_fill.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/report_corners.tcl

# Fill has no decap cells and goes in before detailed routing, so the
# router sees every filler.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
export NUM_CORES ?= 2
export OR_SEED   = 1
