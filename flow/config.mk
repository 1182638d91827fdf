# trim_sar through the stock ORFS flow on ihp-sg13g2
TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(TRIM_FLOW_DIR)/../rtl/trim_sar.sv)
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc

# ORFS unsets SDC_FILE before the clock tree step, so the hook finds the SDC under this name
export TRIM_SDC = $(SDC_FILE)

# Timing at both ends of DVDD
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The platform's power ring needs a core of at least 100 um and 20 um between core and die edge.
# The core is given on the site grid (0.48 by 3.78 um), because the floorplan would snap it below 100 um.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74

# Tracks and routing
export MAKE_TRACKS = $(TRIM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW_DIR)/post_cts.tcl
export POST_GLOBAL_ROUTE_TCL = $(TRIM_FLOW_DIR)/post_grt.tcl
export HOLD_SLACK_MARGIN = 0.1

# Fill without decap cells, placed ahead of the detailed router
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(TRIM_FLOW_DIR)/pre_route_fill.tcl

export OR_SEED = 7
export NUM_CORES = 2
