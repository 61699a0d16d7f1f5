# Controller through the kit's stock flow

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_SOURCE := $(abspath $(FLOW_SOURCE)/../rtl)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(RTL_SOURCE)/*.sv))
export SDC_FILE = $(FLOW_SOURCE)/pll_ctrl.sdc

# ABC maps for cnt_clk, the faster clock. Set it here, since the platform reads a number from the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 1515

# Time both corners in every repair, with the kit's own Liberty for each
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export NUM_CORES = 1
export OR_SEED = 1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# Keep a site free beside every cell, since pin vias on neighbouring Metal2 tracks collide
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Fill cells only, since the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid, and a lighter layer adjustment, which cut routing time
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
