# Routed sequencer timing at one corner

# load one corner
read_liberty $::env(CORNER_LIBERTY)
report_units
read_db $::env(ROUTED_DB)
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# extract the routed wiring
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RC_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)
report_parasitic_annotation

# report setup and hold
report_checks -path_delay max -group_path_count 20 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 20 -fields {slew cap} -digits 4
