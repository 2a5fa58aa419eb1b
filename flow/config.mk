# The bank's logic (or bank_ctrl alone, FLOW_DESIGN = bank_ctrl) through the stock ORFS flow for ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

FLOW_DESIGN ?= bank

export DESIGN_NAME     = $(FLOW_DESIGN)
export DESIGN_NICKNAME = $(FLOW_DESIGN)
export PLATFORM        = ihp-sg13g2

ifeq ($(FLOW_DESIGN),bank)
export VERILOG_FILES = $(RTL_DIR)/bank_ctrl.sv $(RTL_DIR)/column_capture.sv $(RTL_DIR)/bank.sv
else
export VERILOG_FILES = $(RTL_DIR)/bank_ctrl.sv
# routed for its power only, without timing repair (flow/post_cts.tcl)
export SKIP_INCREMENTAL_REPAIR = 1
endif
export SDC_FILE           = $(FLOW_DIR)/bank.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The bank has 650 ports; at the default two tracks apart the Metal3 pins
# left spacing violations that detailed routing could not clear
export PLACE_PINS_ARGS = -min_distance 4 -min_distance_in_tracks

# Timing-driven placement starts by removing every buffer, which would take
# the clock buffers of the count stages (dont_touch leaves them unpowered)
export GPL_TIMING_DRIVEN = 0

# Track pitches on the cell grid; routing adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The fanout limit of 8 binds the clock tree too (clusters of 8, root
# buffers 100 um apart). No latency balancing: its delay buffers would hold
# back the count to match the latency behind the comparator clock gate. No
# non-default rules on the tree, because repair_timing after it stopped on
# them with ODB-0445 once the bank's tree was built.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -no_insertion_delay -apply_ndr none

# Divided clocks are created after the tree, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export FLOW_SDC               = $(SDC_FILE)

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export SKIP_REPORT_METRICS = 1
