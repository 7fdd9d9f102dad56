PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
NUNITSTEER_FLOW := $(PROJECT_DIR)/flow
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nunitsteer_ctrl
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_DIR)/build/flow

export VERILOG_FILES = $(PROJECT_DIR)/rtl/nunitsteer_ctrl.sv
export SDC_FILE = $(NUNITSTEER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair runs after the clock tree from post_cts.tcl, which sources the SDC again so
# that the port delays count from the built tree. ORFS unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NUNITSTEER_FLOW)/post_cts.tcl
export NUNITSTEER_SDC = $(SDC_FILE)

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export OR_SEED = 20
export NUM_CORES ?= 1
