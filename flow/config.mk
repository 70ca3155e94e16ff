# Stock ORFS flow for kakri_seq on sky130hd: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kakri_seq
export PLATFORM = sky130hd
export PWR_NETS_VOLTAGES = VDD 1.8

# design
export VERILOG_FILES = $(PROJECT_DIR)/rtl/kakri_seq.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SYNTH_HDL_FRONTEND = slang

# -nofsm keeps the RTL's binary state code, three registers where Yosys would recode
# the state one-hot in seven.
export SYNTH_ARGS = -nofsm
export SDC_FILE = $(FLOW_DIR)/kakri_seq.sdc

# The logic runs from vddl, 1.62 to 1.98 V, over -40 to 105 C. At 1.60 V the cells are
# slowest cold (15 to 20% faster at 100 C), and at 1.95 V the registers are fastest
# cold, so both corners sit at -40 C. The kit has no Liberty at 1.62 V, 1.98 V or
# 105 C. 1.60 V errs on the safe side for setup, and the hold margin covers the 30 mV
# above 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# reproducible runs
export OR_SEED = 1
