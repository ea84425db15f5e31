export DESIGN_NAME = aegboost_ctrl
export PLATFORM    = sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/aegboost_ctrl.sv
export SDC_FILE      = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Timing repair sees both extremes, the kit's slow and fast sign-off Liberty files.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# LEGALISATION HOOKS
export PRE_DETAIL_PLACE_TCL             = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_CONFIG_DIR)/padding.tcl
