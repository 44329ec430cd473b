NARROW_GYRE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NARROW_GYRE_ROOT := $(abspath $(NARROW_GYRE_FLOW)/..)

export DESIGN_NAME     = test_counter
export DESIGN_NICKNAME = test_counter
export PLATFORM        = ihp-sg13g2

# SOURCES
export VERILOG_FILES      = $(NARROW_GYRE_ROOT)/rtl/test_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NARROW_GYRE_FLOW)/constraint.sdc

# CORNERS
# Repair sees both corners. The hold margin stands in for the 5% derate, which the flow's own
# timing leaves out.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of about 100 um, far more than the logic.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cell grid. These lie on it (0.48 um by 0.42 um), and the
# global router holds back 30% of each layer.
export MAKE_TRACKS   = $(NARROW_GYRE_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(NARROW_GYRE_FLOW)/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FINISH
# Decap cells break rule M1.b, so the gaps get plain fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
