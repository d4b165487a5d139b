FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = clock_arbiter
export DESIGN_NICKNAME = clock_arbiter
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DESIGN_DIR)/../rtl/clock_arbiter.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ARBITER_SDC        = $(FLOW_DESIGN_DIR)/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is larger than the cells need because the stock grid's rings and
# TopMetal stripes must fit around it.
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 20 20 110 110
export PLACE_DENSITY = 0.5
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# The library's fanout limit of 8 binds the tree's leaves as well. The builder's own
# choice of buf_4 and buf_8 drew a fifth more supply current than these at the same
# slack, for nets of at most eight sinks at a few MHz.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2

# ROUTING
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
