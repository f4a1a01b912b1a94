FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sictap_trim
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sictap_trim.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The kit's adder cells put the prescaler's terminal count on a chain of
# half-adder carries, too slow for the count registers' load enable at 400 MHz.
export ADDER_MAP_FILE :=

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Pins on the left and right edges are put on met3 beside the grid's met3 via pads,
# where the router leaves spacing errors, so every pin is placed on the top and bottom.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The isolation cell is on the platform's don't-use list, which only keeps the tools
# from choosing it. The instance from the RTL is marked don't-touch, so it is never
# resized or removed. Its input net stays free for the antenna repair's diodes, and
# the flow bench fails if anything but the cell hangs on clk_ref.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_isolation.tcl
