# Routed counter timing at one corner

set results $::env(COUNTER_RESULTS)
set corner $::env(COUNTER_CORNER)

# Load one corner's Liberty with the routed block and its parasitics
foreach library $::env(COUNTER_LIBERTY) {
    read_liberty $library
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the project's SDC as after the tree, then the parasitics again so the
# port loads it sets are timed with them
set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC)
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slacks for the bench
foreach {side name} {max setup min hold} {
    puts [format "counter_timing %s %s %.4f" $corner $name [sta::time_sta_ui [sta::worst_slack_cmd $side]]]
}
