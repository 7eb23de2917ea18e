# Repair after the clock tree

set here [file dirname [file normalize [info script]]]

# Read the SDC again so the port budgets follow the built tree
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
source $here/tie_padding.tcl

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
