# moucam encoder timing at one corner

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# derate both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# list what is left unconstrained
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# print the figures
puts "corner $::env(CORNER)"
puts "endpoints [llength [sta::endpoints]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
