export DESIGN_NAME = seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/seq.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# repair at both ends of the range, not at the platform's typical library alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the platform's grid puts TopMetal1 and TopMetal2 straps 13.6 um into the core at a 40 um total width, so the
# core must be wider than 54 um although the cells fill a fraction of it
export DIE_AREA = 0 0 96 96
export CORE_AREA = 17.5 17.5 78.5 78.5
export PLACE_DENSITY = 0.6

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, in place of the platform's, which miss it
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fillers without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
