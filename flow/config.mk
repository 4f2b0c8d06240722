# ---- DESIGN ----
export DESIGN_NAME = tacora_seq
export PLATFORM    = ihp-sg13g2

# FLOW_ROOT is the project's root, given by flow/run.sh
export VERILOG_FILES      = $(FLOW_ROOT)/rtl/tacora_seq.sv
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = PERIODS 64

# ---- CORNERS ----
# The stock flow repairs one corner unless it is given both.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- FLOORPLAN AND PLACEMENT ----
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.70

# ---- CLOCK TREE ----
# The Liberty's fanout limit of 8 binds the tree too: leaves in clusters of 8, root buffered every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ---- ROUTING ----
# The platform's tracks miss the cells' grid: tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5,
# and 30 % of each layer held back in global routing, leave detailed routing less to mend.
export MAKE_TRACKS   = $(FLOW_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl
export OR_SEED       = 1

# Fill without decaps, placed before detailed routing, where it routes clean.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_ROOT)/flow/fill.tcl

# ---- REPORTS ----
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/slack.tcl
