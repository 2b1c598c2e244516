export DESIGN_NAME = grisar_sequencer
export DESIGN_NICKNAME = grisar_sequencer
export PLATFORM = ihp-sg13g2

GRISAR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(GRISAR_FLOW)/../rtl/grisar_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GRISAR_FLOW)/grisar_sequencer.sdc
export GRISAR_SDC = $(SDC_FILE)

# CORNERS
# The flow repairs one corner unless both are named.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(GRISAR_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree too, so sinks are clustered by 8 and buffers are
# placed every 50 um, which keeps the root's fanout within 8. The arguments replace the flow's own
# to leave out the dummy loads, and small buffers keep the tree's power down at 10 MHz.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 50 -buf_list "sg13g2_buf_1 sg13g2_buf_2" -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GRISAR_FLOW)/post_cts.tcl

# ROUTE
export FASTROUTE_TCL = $(GRISAR_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
