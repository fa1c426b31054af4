# sinc3 through the stock flow at the slow and fast corners
SINC3_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sinc3
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SINC3_FLOW)/../rtl/sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SINC3_FLOW)/constraint.sdc
export NUM_CORES = 1

# both corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the cells' fanout limit of 8 holds in the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree is built, with the SDC read again so that the clock is propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SINC3_FLOW)/post_cts.tcl
export SINC3_SDC = $(SDC_FILE)

# routing grid on the cells' pitches
export MAKE_TRACKS = $(SINC3_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SINC3_FLOW)/fastroute.tcl

# fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
