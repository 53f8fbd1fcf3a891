export DESIGN_NAME = sicapo_ctrl
export DESIGN_NICKNAME = sicapo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/sicapo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# corners
# Both views lie outside the supply and temperature range of the specification. The cells
# are slower at 1.60 V and -40 C than at 1.60 V and 100 C, and the registers are faster at
# 1.95 V and -40 C than at 1.95 V and 100 C.
export CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The core follows the synthesised area, so a change of the logic keeps the same density.
# At 30% the router clears its first-pass violations in one more iteration.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export CORE_MARGIN = 4

# Hold is repaired 0.2 ns past zero, because the flow extracts with one nominal RC set.
export HOLD_SLACK_MARGIN = 0.2

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
export OR_SEED = 1
