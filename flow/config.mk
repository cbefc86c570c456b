export DESIGN_NAME = amita_cal
export DESIGN_NICKNAME = amita_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/amita_cal.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# repair at both corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# no decap cells, and fill before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

# metal fill, so that the block's own density is as a chip would see it
export USE_FILL = 1
