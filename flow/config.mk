# Celbal sequencer on ihp-sg13g2

export DESIGN_NAME = celbal_sequencer
export DESIGN_NICKNAME = celbal_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CELBAL_ROOT)/rtl/celbal_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CELBAL_ROOT)/flow/constraint.sdc
export CELBAL_SDC = $(CELBAL_ROOT)/flow/constraint.sdc

# Repair at both standard-cell corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The power ring needs a core of 100 um or more
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.4

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The timing repair after the tree is run again with the constraints re-read
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CELBAL_ROOT)/flow/post_cts.tcl

# Tracks on the cells' grid
export MAKE_TRACKS = $(CELBAL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CELBAL_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
