export DESIGN_NAME = trim
export DESIGN_NICKNAME = trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim.sv
export SDC_FILE = $(TRIM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the supply and temperature range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# per-corner slack and the derate as the final timing saw them
export POST_FINAL_REPORT_TCL = $(TRIM_ROOT)/flow/corners.tcl
