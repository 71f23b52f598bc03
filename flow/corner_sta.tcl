# One corner alone
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
source $::env(FLOW_SDC)

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
check_setup -verbose

# A latch that borrows reports 0 at its D pin and passes the path on to its gate's
# check, so a met latch check is not the worst setup slack
proc worst_slack {delay args} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay $delay -group_path_count 100000 {*}$args] {
        set slack [$path_end slack]
        if {[$path_end is_latch_check] && $slack >= 0} {
            continue
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

puts "corner_setup_slack [worst_slack max]"
puts "corner_hold_slack [worst_slack min]"

# Hold and setup at the clk pin for the data inputs, which the SDC times from
# the pin's edge: hold is the time after the edge until which an input must stay
set data_inputs [get_ports {sleep op[*] addr[*] data[*] care[*] key[*] kcare[*]}]
set input_hold [expr {$input_hold - [worst_slack min -from $data_inputs] * 1e9}]
set input_setup [expr {$period - $input_delay - [worst_slack max -from $data_inputs] * 1e9}]
puts [format "corner_input_hold %.3f" $input_hold]
puts [format "corner_input_setup %.3f" $input_setup]
