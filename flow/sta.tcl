# Timing of the routed amita_cal at one corner, with the flow's extracted parasitics

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "slack_setup = [format %.4f [worst_slack -max]]"
puts "slack_hold = [format %.4f [worst_slack -min]]"
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                 + [sta::max_fanout_violation_count]}]
puts "drv = $drv"
