# ORFS design configuration of tr_control on sky130hd
export DESIGN_NAME = tr_control
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/tr_control.sv
export SDC_FILE      = $(DESIGN_DIR)/tr_control.sdc

# The flow drops SDC_FILE before the clock tree stage, so the repair after the tree finds the
# constraints under this name.
export TR_CONTROL_SDC = $(SDC_FILE)

# Corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10.12 10.88 70.38 70.72

# Timing repair after the tree
# The stock repair inside the clock tree step would run on the budgets of an ideal clock. It is
# skipped, and post_cts.tcl sources the SDC again against the built tree before repairing.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# Tie cell padding
export PRE_DETAIL_PLACE_TCL             = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(DESIGN_DIR)/padding.tcl
