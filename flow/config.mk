export DESIGN_NAME     = krivo_logic
export DESIGN_NICKNAME = krivo_logic
export PLATFORM        = ihp-sg13g2

KRIVO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KRIVO_ROOT := $(abspath $(KRIVO_FLOW)/..)

# SOURCES
# rtl/cosim holds the simulation wrapper and stays out
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(KRIVO_ROOT)/rtl/*.sv))
export SDC_FILE           = $(KRIVO_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
# The flow repairs and reports every corner listed here. typ is only there so that the final
# report carries power at the typical library.
export CORNERS = slow fast typ

# FLOORPLAN
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.75

# The platform's tracks miss the cells' grid, these follow it
export MAKE_TRACKS   = $(KRIVO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KRIVO_FLOW)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well, so leaves take 8 sinks at most. Left to itself
# the tree builder drives them with sg13g2_buf_16 and balances with dummy loads, and the clock then
# takes over a quarter of the logic's power. At 50 MHz the two smallest buffers do.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -buf_list {sg13g2_buf_1 sg13g2_buf_2} \
                  -dont_use_dummy_load

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# FINISH
# Filler cells only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(KRIVO_FLOW)/corner_report.tcl
