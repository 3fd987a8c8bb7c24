# zcs_search on the ihp-sg13g2 platform of OpenROAD-flow-scripts

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = zcs_search
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/zcs_search.sv)
export SDC_FILE           = $(FLOW_DIR)/zcs_search.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of at least 100 um with 20 um around it.
export DIE_AREA    = 0 0 140 140
export CORE_AREA   = 20 20 120 120
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
# The Liberty fanout limit of 8 also binds the clock buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
