# One corner's timing of the routed block, with the flow's extracted parasitics
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose
report_parasitic_annotation
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

puts "worst_setup_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst_hold_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
