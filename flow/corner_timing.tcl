read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

puts "setup check begins"
check_setup -unconstrained_endpoints -no_clock -loops -generated_clocks
puts "setup check ends"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
