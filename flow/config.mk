# Controller on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ginkgo_ctrl
export DESIGN_NICKNAME = ginkgo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ginkgo_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Give ABC the period in ps. The flow's own guess greps the SDC and takes the text "$period".
export ABC_CLOCK_PERIOD_IN_PS = 71400

# Corners
# Both Liberty files lie outside the specification's 1.71 to 1.89 V. At 1.60 V the cells are
# slower at -40 C than at 100 C, and the fast cells give the least hold slack at -40 C too.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Timing repair
# Repair after the tree in the hook instead, with the constraints read again and the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# Tie cell padding
# conb_1 next to some cells breaks the kit's npc.2 rule, so pad it at every legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
