# cal_ctrl on ihp-sg13g2, read by the stock flow through flow/flow.py
CAL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export CAL_FLOW_DIR

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CAL_FLOW_DIR)/../rtl/cal_ctrl.sv
export SDC_FILE = $(CAL_FLOW_DIR)/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps for area. It is given osc_clk's period alone, and most of the logic runs on clk_ref
# at a tenth of that rate.
export ABC_AREA = 1

# The latch gate in cal_clock_gate becomes the library's sg13g2_lgcp_1. The platform and the
# Liberty mark that cell dont_use, which only keeps the resizer from choosing it.
export SYNTH_CANONICALIZE_TCL = $(CAL_FLOW_DIR)/clock_gate.tcl

# Repair at both corners
export CORNERS = slow fast

# Floorplan and routing
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(CAL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CAL_FLOW_DIR)/fastroute.tcl

# Clock trees
# The sinks of a cluster stay within the Liberty fanout limit of 8. The reference's free-running
# branch keeps switching at 40 MHz in filter mode, so it gets the smallest buffers, no dummy loads
# and no delay buffers to match the gated branch's latency. The hold misses that this leaves
# between the two branches are mended on data paths, which are quiet at rest
# (doc/failures/cal_ctrl_idle_clock_power.rst). The ORFS flow builds its own arguments unless
# CTS_ARGS is given, so they are all written out here.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -buf_list {$(CTS_BUF_LIST)} -root_buf sg13g2_buf_1 -sink_clustering_buffer sg13g2_buf_1 \
  -dont_use_dummy_load -no_insertion_delay

# Timing repair margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
