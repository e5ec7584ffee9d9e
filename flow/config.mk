# ORFS configuration of the trim controller; scripts/flow.py passes this file as DESIGN_CONFIG.
FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = elmpa47_ctrl
export DESIGN_NICKNAME = elmpa47_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/elmpa47_ctrl.sv
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc

# the kit's Liberty, the same files that scripts/flow.py times with
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# repair at both corners, not the flow's one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and the matching layer adjustment
export MAKE_TRACKS = $(FLOW_PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# Decap cells beside the rails break the deck; plain fill goes in before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_PROJECT)/flow/pre_route.tcl

# Pins on the top and bottom edges only: at the sides, the rails' via stacks up to the ring left
# a Metal3 spacing error against the clk pin that detailed routing took 19 iterations to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
