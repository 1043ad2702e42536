FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = march_bist
export DESIGN_NICKNAME = march_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/march_bist.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WIDTH 16
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the sdc is in ns, abc takes ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# abc maps with the typical library, where four-high pmos stacks look cheap. At 1.28 V and
# -40 C they are not (or4_4 took 6.1 ns on the dout compare), so they are kept out.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
    sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* \
    sky130_fd_sc_hd__a2111oi_* sky130_fd_sc_hd__a2111o_* \
    sky130_fd_sc_hd__o2111ai_* sky130_fd_sc_hd__o2111a_*

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
