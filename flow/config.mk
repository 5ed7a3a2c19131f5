# DESIGN
export DESIGN_NAME     = hustune_ctrl
export DESIGN_NICKNAME = hustune_ctrl
export PLATFORM        = ihp-sg13g2

HUSTUNE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(abspath $(HUSTUNE_FLOW)/../rtl/hustune_ctrl.sv)
export SDC_FILE           = $(HUSTUNE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# The Metal1 rails meet the side rings through stacked vias, which crowd pins
# on the left and right edges, so the pins go on the top and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's Metal2 and Metal4 tracks (0.42 pitch) miss the 0.48 cell grid,
# so the tracks are redrawn on that grid.
export MAKE_TRACKS   = $(HUSTUNE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HUSTUNE_FLOW)/fastroute.tcl

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN TIME
export NUM_CORES = 2
