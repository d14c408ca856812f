# Control logic on sky130hd

ULLSIFT_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ULLSIFT_ROOT := $(patsubst %/,%,$(dir $(ULLSIFT_FLOW)))
ULLSIFT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ULLSIFT_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ULLSIFT_FLOW)/constraint.sdc

# Timing corners
# The stock flow repairs one corner unless it is given both, so hold is fixed
# at the fast corner and setup at the slow one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ULLSIFT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ULLSIFT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1

# Port buffers
# Name the cell: the default pick, clkdlybuf4s15_1, puts half a nanosecond on
# the strobe's path from clk.
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_4

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5
