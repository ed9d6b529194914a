# sar_logic on sg13g2_stdcell

SAR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_ROOT := $(abspath $(SAR_FLOW_DIR)/..)

# design
export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SAR_ROOT)/rtl/sar_pkg.sv $(SAR_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(SAR_FLOW_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# area over speed
# The period is some thousand times the logic's depth, so synthesis and the clock
# tree aim at area and power.
export ABC_AREA = 1
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# repair at both Liberty corners
# The stock flow repairs the typical corner only, while the bench times slow and fast.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cell grid and a lighter layer adjustment
# The platform's tracks miss the 0.48 x 0.42 um grid of the cells' pins, which slows the router.
export MAKE_TRACKS = $(SAR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# fill without decap cells
# The stock list adds decap cells after detailed routing, where they are not clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
