export DESIGN_NAME = bx_ctrl
export DESIGN_NICKNAME = bx_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BX_ROOT)/rtl/bx_ctrl.sv
export SDC_FILE = $(BX_ROOT)/flow/bx_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# the Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(BX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BX_ROOT)/flow/fastroute.tcl

export POST_FINAL_REPORT_TCL = $(BX_ROOT)/flow/corners.tcl
