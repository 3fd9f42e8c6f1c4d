FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cutoff_counter
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cutoff_counter.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# timing repair
# the CTS step would repair against port delays set before the tree existed,
# so it skips repair and the hook reads the SDC again and repairs after it
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN      = 0.1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export COUNTER_SDC            = $(SDC_FILE)

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/pad_ties.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/pad_ties.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/pad_ties.tcl
