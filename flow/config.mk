# Stock OpenROAD flow for tia_ctrl on ihp-sg13g2
export DESIGN_NAME = tia_ctrl
export PLATFORM    = ihp-sg13g2

export TIA_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(TIA_FLOW_DIR)/../rtl/tia_ctrl.sv
export SDC_FILE      = $(TIA_FLOW_DIR)/constraint.sdc

# repair both Liberty corners, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The stock power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# tracks on the cells' grid, and less global-route capacity, to shorten detailed routing
export MAKE_TRACKS   = $(TIA_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TIA_FLOW_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so the fill is filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CTS balances the clock tree with dummy-load cells whose outputs have no net, which the SPEF
# check of sta.tcl refuses, so the stock arguments are restated with dummy loads turned off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -dont_use_dummy_load
