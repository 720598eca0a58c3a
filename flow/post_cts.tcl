# Post-CTS timing repair

# time the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# repair both corners and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
