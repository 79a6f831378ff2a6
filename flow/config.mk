FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)../rtl)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = dryss_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,dryss_sync.sv dryss_div_counter.sv dryss_trim.sv dryss_logic.sv)
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SDC_FILE = $(FLOW_DIR)dryss_logic.sdc

# SYNTHESIS
# Without -noabc the flow maps adders on sky130hd to slow ripple chains.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
# The flow repairs setup at the slow corner and hold at the fast one, the corners that timing judges.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# RUN
export OR_SEED = 1
