# Timing repair once the tree is built, with the SDC read again so that the
# clock propagates through the tree and the gated operand clocks
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
estimate_parasitics -placement
# Hold repair puts delay cells on about 70 inputs, more than the default 20 %
repair_timing_helper -max_buffer_percent 100
detailed_placement
check_placement -verbose
