set results $::env(COUNTER_RESULTS)

read_liberty $::env(COUNTER_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(COUNTER_SDC)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
