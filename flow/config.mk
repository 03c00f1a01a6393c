# tx_core on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = tx_core
export DESIGN_NICKNAME = tx_core
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tx_core.sdc
export TX_CORE_SDC = $(SDC_FILE)
# The platform reads abc's clock from a number after -period in the SDC, which here is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 3200

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65
# An output buffer on word_clock makes the tree builder skip the whole word clock net, so only inputs get buffers.
export BUFFER_PORTS_ARGS = -inputs
export OR_SEED = 7
# The platform's tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# The Liberty fanout limit of 8 binds the tree too, so leaves take at most 8 sinks. Repair after the
# tree hits ODB-0445 on non-default rules, so the tree is built without them. The word clock and
# clk312 run on in idle, so the tree is built of small buffers and without dummy loads.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list {$(CTS_BUF_LIST)} -apply_ndr none \
                  -no_insertion_delay -dont_use_dummy_load

# Timing repair
# A session of both corners mixes the word clock's latency over the corners, so the repair after
# global routing chases misses that a session of one corner does not see. It is skipped, and the
# repair after the tree aims 0.4 ns high to leave room for the routed wires.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.4
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1

# Routing
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -min_access_points 1 -verbose 1

# Finish
# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
