# Spike counter on ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
export STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = spike_counter
export DESIGN_NICKNAME = spike_counter
export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/spike_counter.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Build the count adder as a plain ripple carry. Any non-empty value here
# replaces the flow's Kogge-Stone carry map, which costs 14 cells of leakage
# at a 500 ns period, and -booth is inert because the counter has no multiplier.
export SYNTH_OPERATIONS_ARGS = -booth

# Repair at both extremes, not the typical library alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the tree from buf_2, which leaks about half as much as buf_4
export CTS_BUF_LIST = sg13g2_buf_2

# Fill without decap cells, which leak 0.4 to 0.8 nW each at typical
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
