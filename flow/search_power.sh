#!/bin/sh
set -e
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p build/flow_power
make -s flow
# zero-delay cell models: the activity, not the timing, is wanted here
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o build/flow_power/search.vvp -s search_power_tb \
	flow/search_power_tb.sv build/flow/buscam_seq.v $cells/primitives.v $cells/sky130_fd_sc_hd.v
vvp -n build/flow_power/search.vvp
openroad -exit -no_init -threads 1 flow/search_power.tcl > build/flow_power/power.log 2>&1
grep -E '^(Sequential|Combinational|Clock|Total) ' build/flow_power/power.log
# a search every 10 ns cycle
awk '/^Total/ { printf "sequencer energy a search at tt: %.2f pJ\n", $5 * 10e-9 * 1e12 }' build/flow_power/power.log
