# dervish_logic through the stock OpenROAD flow on sg13g2_stdcell
# Run from the project root: bash flow/run.sh

export DESIGN_NAME = dervish_logic
export PLATFORM = ihp-sg13g2

DERVISH_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(DERVISH_ROOT)/rtl/dervish_logic.sv
export SDC_FILE = $(DERVISH_ROOT)/flow/dervish_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export TNS_END_PERCENT = 100

# the kit's Liberty, so that footprints agree across the three views
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# The flow repairs without the 5% derate that run.sh times with, so both repairs
# aim 0.1 ns past zero.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Liberty limits fanout to 8, and that binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(DERVISH_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DERVISH_ROOT)/flow/fastroute.tcl

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
