# sukha_cal through the stock flow on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sukha_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sukha_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sukha_cal.sdc

# slow and fast corners
# The kit's usual sign-off pair, ss at 1.60 V and 100 C and ff at 1.95 V and
# -40 C, which spans the logic supply of 1.62 to 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 65 65
export CORE_AREA = 5 5 60 60
export PLACE_DENSITY = 0.7

# timing repair
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# tie cell padding
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_tie.tcl

export OR_SEED = 42
