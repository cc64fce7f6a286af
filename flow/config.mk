PARIX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = parix_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PARIX_ROOT)/rtl/parix_sar.sv
export SDC_FILE = $(PARIX_ROOT)/flow/parix_sar.sdc

# The flow unsets SDC_FILE before clock tree synthesis, and the hook after it
# sources the constraints again, so they are passed under a second name.
export PARIX_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PARIX_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PARIX_ROOT)/flow/post_cts.tcl

# ROUTING AND FINISH
export FASTROUTE_TCL = $(PARIX_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(PARIX_ROOT)/flow/corner_report.tcl
