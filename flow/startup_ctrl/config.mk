CTRL_FLOW := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = startup_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTRL_FLOW)/../../rtl/startup_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW)/startup_ctrl.sdc

# the kit's own Liberty, which the bench times against too
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# timing is repaired at both Liberty corners, not at the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a fixed floorplan on the site grid (0.48 by 3.78 um), wide enough for the stock grid's
# TopMetal2 straps whatever the cell count
export DIE_AREA = 0 0 100.32 102.06
export CORE_AREA = 17.76 18.9 82.56 83.16
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 6
export CTS_BUF_DISTANCE = 100

# the platform's tracks are off the cells' grid
export MAKE_TRACKS = $(CTRL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW)/fastroute.tcl

# fillers only, no decaps, placed before detailed routing so that the router sees them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CTRL_FLOW)/fill.tcl

# an input buffer on cmp costs 0.2 ns of its short lead on STROBE
export BUFFER_PORTS_ARGS = -outputs
