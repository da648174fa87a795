ROLVAD := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROLVAD)/rtl/seq.sv
export SDC_FILE = $(ROLVAD)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# timing repair at both ends, judged again one corner at a time after routing
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Every output reaches the analog blocks through its own kit buffer, so port
# buffers would only add leakage.
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# the Liberty fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(ROLVAD)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ROLVAD)/flow/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
