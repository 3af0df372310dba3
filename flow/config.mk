# ORFS configuration of the pixel logic on sky130hd

FLOW_DESIGN_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(realpath $(FLOW_DESIGN_DIR)/..)
SC_HD_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pixel_logic
export DESIGN_NICKNAME = pixel_logic
export PLATFORM        = sky130hd

# slang takes every file at once and elaborates from the top
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/decim_pixel.sv \
                       $(PROJECT_ROOT)/rtl/readout_stage.sv \
                       $(PROJECT_ROOT)/rtl/pixel_logic.sv

# ABC maps adders on sky130hd to slow ripple chains, so we map without it.
export SYNTH_ARGS = -noabc

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# constraints
export SDC_FILE  = $(FLOW_DESIGN_DIR)/constraint.sdc
export PIXEL_SDC = $(FLOW_DESIGN_DIR)/constraint.sdc

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# The port delays count from the clock tree's mean arrival, which exists only once the tree
# is built. The stock repair after CTS is therefore skipped and redone in cts_repair.tcl,
# after the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/cts_repair.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# The stock tree uses clkbuf_16 throughout, far more drive than a few dozen sinks need.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# The build machine is shared, so the flow takes two threads.
export NUM_CORES = 2
