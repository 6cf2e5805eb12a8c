FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = krespike_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/krespike_sequencer.sv
export SDC_FILE = $(PROJECT_DIR)/constraint/krespike_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The platform's slow and fast Liberty, both repaired. Hold is repaired to 0.1 ns of margin.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core keeps the platform's 17.5 um margin for the supply ring.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.55

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get pitches of 0.48 in x and 0.42 in y.
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the clock tree too, so clusters hold 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Fillers only. The platform's list adds decap cells, whose transistors the final netlist would not show.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
