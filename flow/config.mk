export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# core of 57.6 x 60.48 um on the site grid, with room for the power ring
export DIE_AREA = 0 0 93.12 98.28
export CORE_AREA = 17.76 18.9 75.36 79.38
export PLACE_DENSITY = 0.5

# fanout limit of 8 in the liberty binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the platform's tracks miss the cells' grid, which slows detailed routing
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# one thread keeps the run light on a shared machine
export NUM_CORES = 1
