# DESIGN
# flow/run.sh copies this file and the files it names into build/flow, which becomes DESIGN_DIR.

export DESIGN_NAME = gt_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/gt_cal.sv
export SDC_FILE      = $(DESIGN_DIR)/gt_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The platform's power grid needs a core of at least 100 um a side, with its ring in the 20 um margin.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# CORNERS
# The flow times without the 5 % derate of the final STA, so hold is repaired to 0.1 ns above zero.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(DESIGN_DIR)/pre_cts.tcl

# ROUTING
# The platform's tracks miss the cell grid, so they are remade on the site pitches.
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill goes in after detailed routing, and the decap cells draw Metal1 inside the cell, so only fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
