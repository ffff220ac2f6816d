# swaldo controller flow settings

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = swaldo_ctrl
export DESIGN_NICKNAME = swaldo_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(FLOW_DIR)/..)/swaldo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow drops SDC_FILE after the floorplan, so post_cts.tcl reads this copy.
export SWALDO_SDC = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Cells kept out
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__lpflow_inputiso0n_1 \
    sky130_fd_sc_hd__lpflow_inputiso0p_1 \
    sky130_fd_sc_hd__lpflow_inputiso1n_1 \
    sky130_fd_sc_hd__lpflow_inputiso1p_1 \
    sky130_fd_sc_hd__lpflow_inputisolatch_1

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# Repair
# The stock repair after CTS is replaced by post_cts.tcl, which reads the SDC
# again once the tree is built. conb_1 gets its padding before each legalisation.
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SWALDO_PADDING = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(SWALDO_PADDING)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SWALDO_PADDING)
export PRE_CTS_TCL = $(SWALDO_PADDING)
export PRE_GLOBAL_ROUTE_TCL = $(SWALDO_PADDING)
