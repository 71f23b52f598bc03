# DESIGN_CONFIG is this file's absolute path, as the Makefile's target flow gives it
SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = buscam_seq
export DESIGN_NICKNAME = buscam_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/buscam_seq.sv
# OPENROAD_CLKGATE becomes the kit's dlclkp_1 (the platform's clock gate map)
export VERILOG_DEFINES = -DOPENROAD_CLKGATE
export SDC_FILE = $(SEQ_FLOW_DIR)/buscam_seq.sdc
# SDC_FILE is unset after placement; the post-tree hook reads this one
export SEQ_SDC_FILE = $(SEQ_FLOW_DIR)/buscam_seq.sdc

# Slow: the specification's 1.62 V, -40 C; the kit's nearest is 1.60 V, 20 mV lower, so a little slower.
# Fast: the specification's 1.98 V, 100 C; the kit has 1.95 V at 100 C, same process and temperature,
# 30 mV lower, so a little slower for hold: HOLD_SLACK_MARGIN covers it.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# A 10 um ring between the core and the pins: with the core at the die's edge the
# power stripes' met3 landed beside the edge pins (met3 spacing, 34 violations)
export DIE_AREA = 0 0 140 140
export CORE_AREA = 10 10 130 130
export PLACE_DENSITY = 0.55
# the flow times hold at slow with the fast corner's clk_buf delay (see the SDC)
export HOLD_SLACK_MARGIN = 0.1
# every input drives one or two gates and every output a few fF, so port buffers would only
# add energy to each toggling key bit
export DONT_BUFFER_PORTS = 1
export TNS_END_PERCENT = 100

# The stock arguments with clkbuf_4 alone, no dummy loads, and no delay buffers to balance
# the free tree against the gated ones, which added a nanosecond of input hold at slow.
# The tree is built on write_clk alone. clk drives the control flops and both gates, and the
# search gate (dlclkp_4, in the RTL) the search flops, each with no buffer between: the two
# levels on clk and the two under the search gate put the search flops' clock 0.6 ns later
# at slow, which cost one clkdlybuf4s50_1 on every key and kcare input, and their energy
# counts in every search.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 40 -sink_clustering_max_diameter 150 \
	-repair_clock_nets -no_insertion_delay -dont_use_dummy_load -buf_list {sky130_fd_sc_hd__clkbuf_4} \
	-clk_nets {write_clk}

# Hold repair on the inputs takes clkdlybuf4s50_1. The kit's ss_n40C_1v60 Liberty gives
# dlygate4sd3_1 3.2 times its delay on the kit's transistors at ss (1.04 ns against 0.32 ns), the
# clock tree's clkbuf_4 and dlclkp_1 1.5 to 1.7 times, so a hold met on that Liberty was short by
# 0.4 ns on the transistors; clkdlybuf4s50_1 is 1.3 to 1.4 times (0.90 ns against 0.68 ns), so
# its delay holds up against the tree's. The dlygate4sd cells and the other delay cells are left out.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
	sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
	sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
	sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 sky130_fd_sc_hd__clkdlybuf4s50_2 \
	sky130_fd_sc_hd__dlymetal6s2s_1 sky130_fd_sc_hd__dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s6s_1

# Timing repair after the tree with the SDC read again, as in the sign-off's closing notes
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
