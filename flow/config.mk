# SIBRA controller on ihp-sg13g2

# Take the design (sibra_ctrl or sibra64_ctrl) and its RTL files from run_flow.sh
export DESIGN_NAME = $(SIBRA_DESIGN)
export PLATFORM = ihp-sg13g2

# Read the RTL in place and the constraints from this run's own copy
export VERILOG_FILES = $(SIBRA_SOURCES)
export SDC_FILE = $(FLOW_DESIGN_DIR)/$(SIBRA_DESIGN).sdc

# Repair at both corners
# The flow repairs without the 5% derate of the final timing, so both margins are set to
# cover it on the 0.9 ns output paths and the short hold paths.
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The platform's TopMetal2 straps need a core about 54 um wide, which 30% utilisation
# does not give this small block (PDN-0185).
export CORE_UTILIZATION = 20

# Clock tree
# Liberty's fanout limit of 8 binds the tree too. The strongest buffer keeps the latency at
# slow at 0.22 ns, against 0.29 ns with the buffers that the tree builder picks itself.
# The arguments replace the stock ones whole, to add -no_insertion_delay: without it the
# tree builder puts the CLK_WL port buffer on a tree of its own, one level short of the
# flip-flops' tree, instead of among the flip-flops as a leaf.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_8 -no_insertion_delay

# Routing tracks on the cells' own grid and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Filler without decaps, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/fill.tcl
