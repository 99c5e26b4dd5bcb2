# Routed timing at one library corner

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

puts "corner $::env(CORNER_NAME)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min_max -format full_clock_expanded -digits 3
