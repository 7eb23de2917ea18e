# Sampling bandwidth from an equivalent-time step

source [file join [file dirname [info script]] measure.tcl]

# Take the overshoot too, unless the record is too short for it
if {$argv ni {{} f3db-only}} {
    error "bandwidth: unknown arguments $argv, expected none or f3db-only"
}
set with_overshoot [expr {$argv ne "f3db-only"}]

measure::enter_run_folder

puts "bandwidth: reading records"
lassign [measure::equivalent_step quiet.dat step.dat] uniform response
set count [llength $response]
set span [expr {[lindex $uniform end] - [lindex $uniform 0]}]
puts "bandwidth: $count samples over [format %.0f [expr {$span * 1e12}]] ps"

# Check the baseline ahead of the step for drift
# The record opens about 1.1 ns ahead of the sampling edge, so its first
# quarter lies before the step and its subthreshold foot.
set lead [expr {int(0.25 * $count)}]
set before [lrange $uniform 0 [expr {$lead - 1}]]
set baseline [lrange $response 0 [expr {$lead - 1}]]
if {[llength $before] < 8} {
    error "bandwidth: too few samples ahead of the step"
}
set zeros [lrepeat [llength $baseline] 0.0]
set scale [expr {$span / ([lindex $before end] - [lindex $before 0])}]
lassign [measure::detrend $before $baseline $zeros [expr {1e-4 / $scale}]] flat drift
puts [format "bandwidth: baseline drift %.4f mV over the record" [expr {$drift * $scale * 1e3}]]

set f3db [measure::step_bandwidth $uniform $response]
set swing [expr {[measure::worst $response max] - [measure::worst $response min]}]
puts [format "step_mv = %.3f" [expr {$swing * 1e3}]]
puts [format "f3db_ghz = %.4f" [expr {$f3db / 1e9}]]

# Take the delay from the STROBE fall to the step's midpoint
set first [lindex $response 0]
set middle [expr {$first + 0.5 * ([lindex $response end] - $first)}]
set direction [expr {[lindex $response end] > $first ? "rise" : "fall"}]
set halfway [lindex [measure::crossings $uniform $response $middle $direction] 0]
if {$halfway eq {}} {
    error "bandwidth: the step never crosses its midpoint"
}
puts [format "delay_ps = %.1f" [expr {-$halfway * 1e12}]]
if {$with_overshoot} {
    set overshoot [measure::step_overshoot $uniform $response 1e-9]
    puts [format "overshoot = %.4f" $overshoot]
} else {
    puts "bandwidth: overshoot not taken, the record ends within 1 ns of the step"
}
