export DESIGN_NAME = gulvo_logic
export PLATFORM    = ihp-sg13g2

# the logic top: the test sequencer and the trim decoder
export VERILOG_FILES = $(GULVO_ROOT)/rtl/gulvo_seq.sv $(GULVO_ROOT)/rtl/gulvo_trim.sv $(GULVO_ROOT)/rtl/gulvo_logic.sv
export SDC_FILE      = $(GULVO_ROOT)/flow/gulvo_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# hold is repaired with both corners loaded; the margin covers the difference to one-corner sign-off
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter global-route derate
export MAKE_TRACKS   = $(GULVO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GULVO_ROOT)/flow/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack beside the flow's own final report
export POST_FINAL_REPORT_TCL = $(GULVO_ROOT)/flow/corner_report.tcl
