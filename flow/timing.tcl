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

# Boundary of E0
# A capture is seen at a falling edge if the gate latch's rise reaches seen's D pin a setup time before
# the edge reaches its clock pin, so the boundary moves from the falling edge at the ports by
# d = input path + setup - clock insertion delay, and the longest interval is 1.5 T + d. Taken from the
# setup check of a rising gate with its input delay at zero: late data against an early clock, with the
# derates. Clock-to-Q does not move the boundary; it bears on e0_enable, which the constraints time.
set_input_delay 0.0 -clock CLK [get_ports gate]
set seen [get_pins -hierarchical seen*/D]
if { [llength $seen] != 1 } {
  error "no single D pin of seen: [llength $seen] found"
}
set ends [find_timing_paths -rise_from [get_ports gate] -to $seen -path_delay max]
if { [llength $ends] != 1 } {
  error "no single path from gate to seen"
}
set end [lindex $ends 0]
set path [expr { [$end data_arrival_time] * 1e9 }]
set setup [expr { [$end margin] * 1e9 }]
set insertion [expr { [$end target_clk_delay] * 1e9 }]
report_checks -rise_from [get_ports gate] -to $seen -path_delay max -format full_clock_expanded -digits 4
puts [format "boundary gate to seen D = %.4f ns" $path]
puts [format "boundary seen setup = %.4f ns" $setup]
puts [format "boundary clock insertion = %.4f ns" $insertion]
puts [format "boundary shift = %.4f ns" [expr { $path + $setup - $insertion }]]
