export DESIGN_NAME = addqfe_tpseq
export DESIGN_NICKNAME = addqfe_tpseq
export PLATFORM = ihp-sg13g2

ADDQFE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(ADDQFE_FLOW)/../rtl/addqfe_tpseq.sv
export SDC_FILE = $(ADDQFE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair against both corners of the platform's Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(ADDQFE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ADDQFE_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
