export DESIGN_NAME = pa_ctrl
export DESIGN_NICKNAME = pa_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)
LIB_DIR := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/pa_ctrl.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# SLOW AND FAST CORNERS
# The kit's nearest Liberty corners at or beyond the IP's 1.62 to 1.98 V and -20 to 85 C. None is
# characterised above 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow would read the SDC's -period 10 as 10 ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Plain buffers on the ports; the default delay cells cost about 0.8 ns each at ss.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# HOLD REPAIR AFTER THE TREE
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export PA_CTRL_SDC = $(SDC_FILE)
