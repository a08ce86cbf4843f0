# Sequencer on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang

# Map the sequencer's OPENROAD_CLKGATE instances to the kit's clock gate
# (sky130_fd_sc_hd__dlclkp_1). Without the define the platform's map file
# makes each gate a plain wire, and rtl/clock_gate.sv is for simulation only.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc
export ABC_AREA = 1

# Leave out the generic ABC pass of yosys's synth, so that every ABC call is one
# of the two that flow/run.sh sends through flow/abc.sh
export SYNTH_ARGS = -noabc

# Repair both corners at once
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Place the pins on the top and bottom edges only, on met2. Output pins on the met3
# of the right edge left two spacing violations to the power grid's met3 that 21
# rounds of detailed routing did not clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Build the clock trees from small buffers. At 1 MHz the tree has no skew
# to win, and the default clkbuf_16 tree drew twice the power of the small one.
# Leave out the dummy loads and the delay buffers that match the free tree's
# latency to the gated trees behind the clock gates, because both toggle at
# the full clock rate. The skew between the trees is left to hold repair,
# whose buffers sit on data paths that switch a few times a slot.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUF_LIST)} \
                  -dont_use_dummy_load -no_insertion_delay

# Pad the tie cells in every stage that legalises
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
