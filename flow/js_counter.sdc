# Counter constraints

source /opt/signoff/sdc.tcl

# Clock from CMP_CLK, decisions on its falling edge
create_clock -name clk -period 10.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n start cmp}]
set_load 0.01 [all_outputs]

# Comparator decision, launched by the rising edge and settled by 2 ns
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.2 [get_ports cmp]

# Count and done, read by the tester within half a period of the deciding edge
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The tester drives start and rst_n with no relation to clk, so their paths
# into the first stage of each synchroniser are false
foreach {port first} {start {start_sync[0]*/D} rst_n {reset_sync*/RESET_B}} {
    set pins [get_pins $first]
    if {![llength $pins]} { error "no synchroniser pin matches $first" }
    set_false_path -from [get_ports $port] -to $pins
}
