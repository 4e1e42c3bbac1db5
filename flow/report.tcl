# slack of the routed ready logic at one corner's Liberty, and its antenna check
set results $::env(FLOW_RESULTS)

read_liberty $::env(REPORT_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "antenna_violations [check_antennas]"
