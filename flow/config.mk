FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pll_logic_pkg.sv \
	$(filter-out %/pll_logic_pkg.sv %/pll_logic_cosim.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast are timed and repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# the kit's Liberty limits fanout to 8, and the clock tree is held to it as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree builder picks sg13g2_buf_16 at every level from the stock list, and that tree took
# 1.46 of the 3.10 mW in LOCKED. Leaves of 8 flops need no more than buf_2 and buf_4.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells inserted as fill after detailed routing make DRC errors against the routes, so the
# fill takes filler cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
