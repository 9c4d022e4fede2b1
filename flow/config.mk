FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = tl_accumulator
export DESIGN_NICKNAME = tl_accumulator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/tl_accumulator.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at the platform's slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The stock margin of 17.5 um puts the outer ring's via stacks 1.4 um from the die edge,
# where the detailed router struggles to reach the Metal3 pins past them. 20 um keeps them apart.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 20

# placement
# A spread placement with one free site beside each cell lets the detailed router
# converge in a few iterations, which is most of the run time.
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# clock tree
# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The stock tracks miss the cell grid, and the whole flow then takes more than twice as long.
# Tracks on the 0.48 um site and 0.42 um row grid, and 30% less global routing capacity,
# leave the detailed router little to repair.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill
# Filler goes in after detailed routing, where the decap cells' Metal1 can collide with the
# routes, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
