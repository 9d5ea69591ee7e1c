# one Liberty corner on the routed database and its extracted parasitics
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay $::env(TIMING_DELAY) -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 4
report_worst_slack -$::env(TIMING_DELAY) -digits 4
puts "timing done"
