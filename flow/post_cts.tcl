# Timing repair once the tree is built, with the SDC read again so that the
# clock propagates through the tree and the gated operand clocks
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
estimate_parasitics -placement

# eval and wen drivers, sized for the SDC's max transition on the ports.
# repair_design puts a buffer behind each xor for the xor's own slew limit but leaves
# the port's limit unmet (it reports the violation and resizes nothing), so that
# buffer is taken up the kit's sizes here until the port meets its limit.
proc port_slew_violated {port} {
    sta::redirect_string_begin
    report_check_types -max_slew -violators
    set report [sta::redirect_string_end]
    return [regexp -line "^$port\\s" $report]
}
foreach port {eval wen} {
    set driver [get_cells -of_objects [get_pins -of_objects [get_nets $port] -filter "direction == output"]]
    if {[llength $driver] != 1 || ![string match sky130_fd_sc_hd__buf_* [get_property $driver ref_name]]} {
        error "$port is not driven by one buffer: [get_property $driver ref_name]"
    }
    foreach size {4 6 8 12 16} {
        if {![port_slew_violated $port]} {
            break
        }
        replace_cell $driver sky130_fd_sc_hd__buf_$size
        estimate_parasitics -placement
    }
    if {[port_slew_violated $port]} {
        error "$port misses its max transition with buf_16"
    }
    puts "$port driver [get_full_name $driver] [get_property $driver ref_name]"
}

# Hold repair puts delay cells on about 70 inputs, more than the default 20 %
repair_timing_helper -max_buffer_percent 100
detailed_placement
check_placement -verbose
