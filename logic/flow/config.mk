# Sequencer flow settings

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../sar_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/sar_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 2

# Map with the bit clock
# The SDC computes its period, which the platform's own scan of the file
# cannot read.
export ABC_CLOCK_PERIOD_IN_PS = 5208

# Corners
# The flow run repairs and times slow and fast together. The power run reads
# the typical Liberty alone.
ifeq ($(TYPICAL_ONLY),1)
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
else
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
endif

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# Timing repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# Clock tree
# The Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill with fillers only
# Decaps added as fill after detailed routing are not clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
