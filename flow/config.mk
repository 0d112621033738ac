# ============================================================================
# config.mk  ORFS settings for the csar controller on ihp-sg13g2
# ============================================================================
# Read by the stock flow through DESIGN_CONFIG, from flow/run.sh. The flow
# places and routes the project's own gate netlist, the one that the
# transistor benches simulate, so synthesis is skipped.

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME         = csar_sar
export PLATFORM            = ihp-sg13g2
export SYNTH_NETLIST_FILES = $(abspath $(FLOW_DIR)/../build/csar_sar.v)
export SDC_FILE            = $(FLOW_DIR)/csar_sar.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Repair at both corners on the kit's Liberty, the views that sign-off reads
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells among the fillers break the routed block's DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
