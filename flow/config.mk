export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/sequencer.sv
export SDC_FILE = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
# Pins on met3 at the die edge broke spacing to the via stacks of a met4 strap on the core's edge,
# and the router took 35 iterations to clear them. The margin keeps the straps away.
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
