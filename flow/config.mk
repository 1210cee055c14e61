export DESIGN_NAME = trim_calibrator
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/trim_calibrator.sv)
export SDC_FILE = $(abspath $(FLOW_DIR)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# SLOW_LIB_FILES and FAST_LIB_FILES come from the platform.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# Core corners lie on the 0.48 um site grid and on the 3.78 um rows, so the cells' pins meet the
# tracks of make_tracks.tcl. The PDN ring needs the margin around the core.
export DIE_AREA = 0 0 124.8 120.96
export CORE_AREA = 19.2 18.9 105.6 102.06
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(abspath $(FLOW_DIR)/make_tracks.tcl)

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(abspath $(FLOW_DIR)/fastroute.tcl)

# FILL
# Fillers without the platform's decap cells, and no metal density fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0
