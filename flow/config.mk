FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NIPCAST_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(NIPCAST_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the SDC again after the tree, under a name that outlives SDC_FILE
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# clock tree
# The tree is built for the root net alone, from clkbuf_1, and flow/post_cts.tcl then
# removes its buffers, so the port drives the four clock gates directly. Every gate
# drives its bank (2 to 23 registers) directly and is balanced as an ordinary sink of
# the root (-no_insertion_delay). The stock tree put clkbuf_16 on every gated net and
# delay buffers on the root, and these took more power than all the registers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load -clk_nets clk \
    -buf_list sky130_fd_sc_hd__clkbuf_1

# The slow library (1.60 V, 100 C) and the fast one (1.95 V, -40 C) lie beyond the
# slice's 1.7 to 1.9 V and 0 to 70 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# placement
# Setup slack is above 70 ns at both corners. Timing-driven placement and the buffers
# that synthesis puts on wide nets only added buffers on the low tick bits, which
# switch at every clock.
export GPL_TIMING_DRIVEN = 0
export REMOVE_ABC_BUFFERS = 1
