export DESIGN_NAME     = pearl_correct
export DESIGN_NICKNAME = pearl_correct
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PEARL_ROOT)/rtl/pearl_correct.sv
export SDC_FILE      = $(PEARL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PEARL_ROOT)/flow/tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(PEARL_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(PEARL_ROOT)/flow/corner_report.tcl
