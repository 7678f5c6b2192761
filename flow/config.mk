export DESIGN_NAME = tw_seq
export PLATFORM = ihp-sg13g2

FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
include $(FLOW_PROJECT)/flow/liberty.mk

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/tw_seq.sv
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# tools from PATH, not from the flow's own install tree. Each is expanded once
# here, because a lazy $(shell) is run again for every recipe line.
YOSYS_EXE := $(shell command -v yosys)
OPENROAD_EXE := $(shell command -v openroad)
OPENSTA_EXE := $(shell command -v sta)
export YOSYS_EXE OPENROAD_EXE OPENSTA_EXE
export NUM_CORES = 4

export SLOW_LIB_FILES = $(FLOW_LIBERTY_slow)
export FAST_LIB_FILES = $(FLOW_LIBERTY_fast)
export TYP_LIB_FILES = $(FLOW_LIBERTY_typ)
export CORNERS = slow fast

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_PROJECT)/flow/make_tracks.tcl

# pins on the top and bottom edges only. The ring's via stacks reach down to
# Metal3 at every row on the left and right, and a pin beside one left the
# detailed router a spacing violation that took 20 iterations to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree: the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair both corners with some hold margin
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# plain fill only: decap cells placed as fillers after detailed routing are
# not clean on this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
