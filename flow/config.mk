export DESIGN_NAME = tbpf_counter
export PLATFORM    = ihp-sg13g2

COUNTER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(COUNTER_FLOW_DIR)/../rtl/tbpf_counter.sv
export SDC_FILE           = $(COUNTER_FLOW_DIR)/tbpf_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads this copy of the path.
export COUNTER_SDC = $(SDC_FILE)

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(COUNTER_FLOW_DIR)/tracks.tcl
export ABC_AREA         = 1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(COUNTER_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ROUTING AND FILL
export FASTROUTE_TCL = $(COUNTER_FLOW_DIR)/fastroute.tcl

# Fill without the platform's decap cells
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
