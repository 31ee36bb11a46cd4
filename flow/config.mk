export DESIGN_NAME = vfc_calibration
export DESIGN_NICKNAME = vfc_calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/vfc_calibration.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_ROOT)/flow/constraint.sdc
export LOGIC_SDC = $(LOGIC_ROOT)/flow/constraint.sdc

# timing repair sees both corners at once
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# timing is repaired after the tree with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl

# the stock tracks miss the cell grid
export MAKE_TRACKS = $(LOGIC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
