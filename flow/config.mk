# sar_ctrl on sky130hd
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Clock tree
# Latency balancing pads the strobe gate's clock with delay buffers to match
# the gated register trees, and STROBE then rises 1 ns after TE falls at the
# slow corner. The tree is built without it, and the skew to the gated
# registers is left to hold repair. The stock flow also gives every gated net
# its own three buffers, even a net of two flops, so the tree is built on CLK
# alone. CLK's one sink is the RTL's root buffer, which the placement hook
# keeps from buffer removal, so the tree adds nothing.
export CTS_ARGS = -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
    -buf_list sky130_fd_sc_hd__clkbuf_1 -clk_nets CLK
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/pre_place.tcl

# Port buffers
# The stock choice is a delay cell (clkdlybuf4s15_1) on every port. Only the
# inputs get a buffer, and each output is driven by its own flop, gate or
# inverter against the constraints' output load.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_1

# Repair after the tree with the SDC read again
# SDC_FILE is unset by the clock tree stage, so the hook finds the SDC under
# its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SAR_CTRL_SDC = $(FLOW_DIR)/constraint.sdc
