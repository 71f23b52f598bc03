# report_power at tt on the flow's final database, with the activity of search_power_tb
set results build/flow/results/sky130hd/buscam_seq/base
read_db $results/6_final.odb
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_spef $results/6_final.spef
set ::clock_tree_built 1
source flow/buscam_seq.sdc
read_vcd -scope search_power_tb/dut build/flow_power/search.vcd
report_power -digits 6
