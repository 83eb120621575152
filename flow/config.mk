export DESIGN_NAME = sar_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sar_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Timing repair sees the slow and the fast corner, each with the platform's
# own Liberty. Hold is repaired to 0.1 ns so that the block keeps a margin
# when it is timed one corner at a time.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# The platform's tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Fillers alone, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
