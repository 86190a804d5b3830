export DESIGN_NAME = hoira_ctrl
export DESIGN_NICKNAME = hoira_ctrl
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# ABC maps each module on its own. Flat, it relaxed the MASH's adders to the depth of the
# longest reference-domain path, which fb at 150 MHz cannot afford.
export SYNTH_HIERARCHICAL = 1
export SDC_FILE = $(FLOW_DIR)/hoira_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Rebuffering strung chains of 30 to 60 buffers into the carry nets of the MASH, which met
# timing on placement estimates and missed it by 1 to 2 ns after global routing.
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone

# floorplan
export CORE_UTILIZATION = 50

# Spread below the platform's 0.65, detailed routing took 6.5 CPU-minutes instead of 8.3 over the
# same four iterations.
export PLACE_DENSITY = 0.55

# Abutting cells left pin access 1412 row patterns to solve, 2.4 CPU-minutes. With one free site
# beside every cell it takes 0.6.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's tracks miss the cells' grid, so every routing layer gets the cell pitches.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Detailed routing reuses the access points that global routing stored, so pin access runs once.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
