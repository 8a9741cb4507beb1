# lagaz_sar through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# Run by flow/run.sh: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/flow.
export DESIGN_NAME     = lagaz_sar
export DESIGN_NICKNAME = lagaz_sar
export PLATFORM        = ihp-sg13g2

LAGAZ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(LAGAZ_FLOW)/../rtl/lagaz_sar.sv
export SDC_FILE      = $(LAGAZ_FLOW)/constraint.sdc
# Yosys's own read_verilog -sv reads the controller (no slang needed).

# About 60 flops and 300 cells: a small core, rings inside CORE_MARGIN.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The flow repairs both Liberty corners, not the typical one alone:
# slow 1p08V 125C and fast 1p32V m40C (the platform's lists).
export CORNERS = slow fast
# Hold repaired to 0.1 ns beyond zero, as sign-off reads one corner at a time.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree: leaves of at most 8 sinks,
# and a buffer every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 x, 0.42 y on Metal1-5) and a 0.3 layer
# adjustment for the global router.
export MAKE_TRACKS   = $(LAGAZ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LAGAZ_FLOW)/fastroute.tcl

# Fill without decap cells: placed before detailed routing, fill is clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
