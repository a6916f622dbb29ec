# poise_logic through the kit's stock OpenROAD flow (flow/run.sh)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT     := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = poise_logic
export DESIGN_NICKNAME = poise_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(ROOT)/,$(shell grep -v -e '^\s*$$' -e '^\s*\#' -e '^\s*//' $(ROOT)/rtl/poise_logic.f))
export SDC_FILE      = $(FLOW_DIR)/poise_logic.sdc
export POISE_SDC     = $(FLOW_DIR)/poise_logic.sdc

# synthesis
# Every module is kept through abc: flattened first, abc maps CLK_DIV's adders in mash111 and
# ramp as ripple chains and misses 4.0 ns by 2.7 ns. abc maps onto the slow Liberty that sets
# setup. The area script and Sklansky carry trees (in place of the flow's Kogge-Stone) take 14 %
# off the cells' area: CLK_DIV's critical sums are written out as prefix levels in the RTL, and
# the CLK_REF logic has 10 ns.
# abc's period reaches only its buffering and sizing, which aim 1 ns inside CLK_DIV's cycle.
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_HIERARCHICAL     = 1
export ABC_CLOCK_PERIOD_IN_PS = 3000
export ABC_AREA               = 1
export SYNTH_OPERATIONS_ARGS  = -extra-map +/choices/sklansky.v
export LIB_FILES              = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib

# corners
export SKIP_REPORT_METRICS = 1
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves; the root is buffered every 100 um.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed before detailed routing break the kit's rules: fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
