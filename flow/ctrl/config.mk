# ctrl through the stock ORFS flow on ihp-sg13g2

CTRL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv $(CTRL_ROOT)/rtl/clock_cells.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The clock is slow, so abc maps for area.
export ABC_AREA = 1

# corners: the kit's own Liberty, repaired at slow and fast together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CTRL_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(CTRL_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty limits fanout to 8, and that binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill
# No decap cells, and the fillers go in before detailed routing, as the
# ihp-sg13g2 part of 'signoff help closing' advises.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CTRL_FLOW_DIR)/fill_before_route.tcl
export USE_FILL = 1
