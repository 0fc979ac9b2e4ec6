# Slice control in the stock OpenROAD flow

export DESIGN_NAME = slice_ctrl
export PLATFORM = ihp-sg13g2

# Read the RTL and constraints
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/slice_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/slice_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Repair at both library corners, with margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Fix the floorplan
# The core's corner lies on the row grid (3.78 um) and the site pitch (0.48 um), which the
# tracks below share. The margins of about 18 um hold the stock power ring.
export DIE_AREA = 0 0 119.04 117.18
export CORE_AREA = 17.28 18.9 101.76 98.28
export PLACE_DENSITY = 0.55

# Put the tracks on the cells' grid and leave the detailed router room
# The platform's tracks run Metal1 on a 0.48 um and Metal2 on a 0.42 um pitch, the other way
# round from the pins, and global routing reserves 5% of each layer where this reserves 30%.
# With the platform's tracks and reserve, detailed routing still had a Metal3 spacing
# violation after 21 iterations, against none after 4 with these.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Keep the clock tree within the fanout limit
# Liberty's default fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# Fill without decaps
# Decap cells hold transistors that the flow's netlist (6_final.v) leaves out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
