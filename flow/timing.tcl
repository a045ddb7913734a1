# Routed logic timing at one corner
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Worst slack and paths
puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
