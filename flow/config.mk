# DESIGN
export DESIGN_NAME     = petwake_ctrl
export DESIGN_NICKNAME = petwake_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PETWAKE_ROOT)/rtl/petwake_ctrl.sv
export SDC_FILE           = $(PETWAKE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# The Liberty fanout limit of 8 holds for the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# The kit's decap cells are left out of the fill, and the fill is placed before detailed routing.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PETWAKE_ROOT)/flow/fill.tcl

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
