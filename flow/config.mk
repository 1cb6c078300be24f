export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW)/../rtl/sequencer.sv)
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# yosys reads SystemVerilog through its built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# hold is repaired with 0.1 ns in hand, so that routing keeps it positive
export HOLD_SLACK_MARGIN = 0.1

# floorplan, on the site grid of 0.48 by 3.78 with room for the supply ring
export DIE_AREA = 0 0 124.8 124.74
export CORE_AREA = 17.76 18.9 107.04 105.84

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
