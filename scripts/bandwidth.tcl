# Sampling bandwidth from an equivalent-time step

source [file join [file dirname [info script]] measure.tcl]

# Take the overshoot too, unless the record is too short for it
if {$argv ni {{} f3db-only}} {
    error "bandwidth: unknown arguments $argv, expected none or f3db-only"
}
set with_overshoot [expr {$argv ne "f3db-only"}]

measure::enter_run_folder

# Read strobe, tester source and held output
proc load_record {path} {
    set times {}
    set strobe {}
    set source {}
    set held {}
    foreach row [measure::read_columns $path 4] {
        lassign $row t s v h
        lappend times $t
        lappend strobe $s
        lappend source $v
        lappend held $h
    }
    return [list $times $strobe $source $held]
}

# Sample the output just before each strobe rises again
proc held_samples {times strobe held} {
    set level [expr {[measure::worst $strobe max] / 2.0}]
    set falls [measure::crossings $times $strobe $level fall]
    set rises [measure::crossings $times $strobe $level rise]
    set at {}
    foreach fall $falls {
        foreach rise $rises {
            if {$rise > $fall} {
                lappend at [expr {$rise - 0.3e-9}]
                break
            }
        }
    }
    set falls [lrange $falls 0 [expr {[llength $at] - 1}]]
    return [list $falls [measure::interp $times $held $at]]
}

puts "bandwidth: reading records"
lassign [load_record quiet.dat] times strobe source held
lassign [held_samples $times $strobe $held] quiet_falls quiet_values
lassign [load_record step.dat] times strobe source held
lassign [held_samples $times $strobe $held] falls values
foreach fall $falls quiet_fall $quiet_falls {
    if {$fall eq {} || $quiet_fall eq {} || abs($fall - $quiet_fall) > 1e-12} {
        error "strobes differ between the quiet and step records"
    }
}

# Place each sample against the nearest tester edge
set low [measure::worst $source min]
set high [measure::worst $source max]
set edges [measure::crossings $times $source [expr {($low + $high) / 2.0}] rise]
set equivalent {}
set response {}
# Skip the first two strobes, which come before the first tester pulse has a period behind it
foreach fall [lrange $falls 2 end] value [lrange $values 2 end] quiet [lrange $quiet_values 2 end] {
    set edge {}
    foreach candidate $edges {
        if {abs($fall - $candidate) < 5e-9} {
            set edge $candidate
        }
    }
    if {$edge eq {}} {
        continue
    }
    lappend equivalent [expr {$fall - $edge}]
    lappend response [expr {$value - $quiet}]
}
set count [llength $response]
set span [expr {[lindex $equivalent end] - [lindex $equivalent 0]}]
puts "bandwidth: $count samples over [format %.0f [expr {$span * 1e12}]] ps"

# Snap the equivalent times to their uniform grid
# Edge crossings carry femtoseconds of interpolation error, which the uniform
# step check of the bandwidth measurement would refuse.
set spacing [expr {$span / ($count - 1)}]
set uniform {}
for {set k 0} {$k < $count} {incr k} {
    set ideal [expr {[lindex $equivalent 0] + $k * $spacing}]
    if {abs([lindex $equivalent $k] - $ideal) > 0.05 * $spacing} {
        error "bandwidth: sample $k lies off the equivalent-time grid"
    }
    lappend uniform $ideal
}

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
