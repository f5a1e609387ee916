# Fujrel test-mode logic on the stock flow
FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
FUJREL_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = fujrel_test
export DESIGN_NICKNAME = fujrel_test
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FUJREL_ROOT)/rtl/fujrel_test.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60

# Repair at both corners that the row judges
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, which the platform's list would add
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Two threads, because the cores are shared with simulations and more only wait on a design this small
export NUM_CORES = 2
