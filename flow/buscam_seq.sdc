# 150 MHz, the stretch rate
set period 6.667

# clk reaches the sequencer through clk_buf: gate bench, schematic, ff 0.191 ns, ss 0.371 ns.
# The flow repairs both corners in one session, where a min and a max latency would time hold at
# fast with the slow corner's delay and add about 40 delay cells. It takes the fast figure, with a
# hold margin that covers the 0.18 ns it leaves out at slow; the sign-off STA loads each corner
# alone with its own figure.
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::env(SEQ_CORNER)] && $::env(SEQ_CORNER) eq "slow"} {
    set_clock_latency -source 0.371 [get_clocks clk]
} else {
    set_clock_latency -source 0.191 [get_clocks clk]
}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# The macro's clk pin, where the inputs change
create_clock -name clk_pin -period $period

set inputs [get_ports {sleep op[*] addr[*] data[*] care[*] key[*] kcare[*]}]
set operands [get_ports {key_q[*] kcare_q[*] data_q[*] care_q[*] wl_req[*]}]
set phases [get_ports {eval wen awake}]
set headers [get_ports {wake1 wake2}]

# Pins driven by the chip's own cells; clk by clk_buf's output stage (P 4 um, N 2 um)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $inputs [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# Setup budget: the chip's path to the pin takes half the cycle.
# Hold: the datasheet's input hold, an input changes 0.2 ns after the pin's edge.
set input_delay [expr {0.5 * $period}]
set input_hold 0.2
set_input_delay -clock clk_pin -max $input_delay $inputs
set_input_delay -clock clk_pin -min $input_hold $inputs
# The reset's release is timed too, since a macro held awake by a low sleep
# keeps its clock running through reset. It reaches falling-edge flops, so
# its release has a shorter budget.
set_input_delay -clock clk_pin -max [expr {0.3 * $period}] [get_ports rst_n]
set_input_delay -clock clk_pin -min 0.0 [get_ports rst_n]

# Outputs into the analog core count from the clock at eval's own flops once the
# tree is built: operands settle 0.5 ns before the falling edge reaches them, at
# which eval rises; eval, wen and awake change at both edges and each settles
# 0.5 ns before the opposite edge, so that every phase keeps most of its half cycle.
set reference {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set reference [list -reference_pin [get_pins eval_rise*/CLK]]
}
set_output_delay -clock clk -clock_fall {*}$reference -max 0.5 $operands
set_output_delay -clock clk -clock_fall {*}$reference -min 0.0 $operands
set_output_delay -clock clk {*}$reference -max 0.5 $phases
set_output_delay -clock clk -clock_fall {*}$reference -max 0.5 -add_delay $phases
set_output_delay -clock clk {*}$reference -min 0.0 $phases
set_output_delay -clock clk -clock_fall {*}$reference -min 0.0 -add_delay $phases
# Header stages settle 1 ns before the next edge
set_output_delay -clock clk -max 1.0 $headers
set_output_delay -clock clk -min 0.0 $headers
# ready goes to the chip, which is left 40 % of the cycle to its flops;
# run reaches clk_buf's gate latch, which closes at the pin's next edge
set_output_delay -clock clk_pin -max [expr {0.4 * $period}] [get_ports ready]
set_output_delay -clock clk_pin -max 0.5 [get_ports run]
set_output_delay -clock clk_pin -min 0.0 [get_ports {ready run}]

# One gate input and its wire; awake drives eight isolation NAND2s
set_load 0.010 [all_outputs]
set_load 0.030 [get_ports awake]

# eval and wen: phase_gen's inputs (1.6 and 6.4 fF of switched gate charge over 1.8 V, kit
# models at tt) and 280 um of wire at 0.2 fF/um (56 fF). The flow places the pins on any edge
# of the 140 um die, so a route to phase_gen at the array's edge is taken as two die sides.
set_load 0.058 [get_ports eval]
set_load 0.062 [get_ports wen]
# eval's edge starts the miss path at phase_gen's first inverter; the post-tree hook sizes
# the port buffers for at most 0.25 ns at slow (an xor2_1 gives 0.7 ns into 10 fF there)
set_max_transition 0.25 [get_ports {eval wen}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
