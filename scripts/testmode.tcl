# Test-mode count against the comparator decisions

source [file join [file dirname [info script]] measure.tcl]

measure::enter_run_folder

set window 256
set margin 5e-3
set start_time 20.1e-9

# The window opens on the third falling edge that sees start high, because
# start passes two synchroniser flops before its edge is detected.
set latency 3

# Read the count window
puts "testmode: reading the count window"
set names {clk out hold vref done ones8 ones7 ones6 ones5 ones4 ones3 ones2 ones1 ones0}
foreach name $names {
    set column($name) {}
}
set times {}
foreach row [measure::read_columns window.dat [expr {[llength $names] + 1}]] {
    lappend times [lindex $row 0]
    foreach name $names value [lrange $row 1 end] {
        lappend column($name) $value
    }
}
set half [expr {[measure::worst $column(clk) max] / 2.0}]

# Pair each falling clock edge with the rise before it
set rises [measure::crossings $times $column(clk) $half rise]
set falls [measure::crossings $times $column(clk) $half fall]
set opened [lsearch -exact -real -sorted -bisect $falls $start_time]
set counted [lrange $falls [expr {$opened + $latency + 1}] [expr {$opened + $latency + $window}]]
if {[llength $counted] != $window} {
    error "only [llength $counted] decisions after start"
}

# Judge each decision against its held sample
set decisions [measure::interp $times $column(out) $counted]
set judge_at {}
foreach fall $counted {
    set before [lsearch -exact -real -sorted -bisect $rises $fall]
    if {$before < 0} {
        error "no clock rise before the decision at $fall"
    }
    lappend judge_at [expr {[lindex $rises $before] + 0.1e-9}]
}
set held [measure::interp $times $column(hold) $judge_at]
set reference [measure::interp $times $column(vref) $judge_at]
set tallied 0
set samples {}
foreach decision $decisions sample $held level $reference {
    set one [expr {$decision > $half}]
    incr tallied $one
    lappend samples [list [expr {$sample - $level}] $one]
}

# Find the trip point that the decisions agree with best
# The path's systematic offset moves the trip away from VREF, and test-mode
# calibration removes it, so decisions are judged against the trip itself.
set best_trip 0.0
set best_misses [llength $samples]
foreach candidate $samples {
    set trip [lindex $candidate 0]
    set misses 0
    foreach entry $samples {
        lassign $entry difference one
        if {$one != ($difference > $trip)} {
            incr misses
        }
    }
    if {$misses < $best_misses} {
        set best_misses $misses
        set best_trip $trip
    }
}

# Count decisions that disagree with the trip by more than the margin
set judged 0
set errors 0
foreach entry $samples {
    lassign $entry difference one
    if {abs($difference - $best_trip) > $margin} {
        incr judged
        if {$one != ($difference > $best_trip)} {
            incr errors
        }
    }
}

# Read the counter after the window
set end [expr {[lindex $times end] - 1e-9}]
set ones 0
foreach name {ones8 ones7 ones6 ones5 ones4 ones3 ones2 ones1 ones0} {
    set bit [lindex [measure::interp $times $column($name) [list $end]] 0]
    if {abs($bit - $half) < 0.2 * $half} {
        error "$name is unknown after the window"
    }
    set ones [expr {2 * $ones + ($bit > $half)}]
}
set done [expr {[lindex [measure::interp $times $column(done) [list $end]] 0] > $half}]

puts "testmode: $judged of $window decisions lie more than [expr {$margin * 1e3}] mV from the trip point"
puts "ones = $ones"
puts "tallied_ones = $tallied"
puts "count_error = [expr {abs($ones - $tallied)}]"
puts "decision_errors = $errors"
puts "judged = $judged"
puts [format "trip_offset_mv = %.3f" [expr {$best_trip * 1e3}]]
puts "done = $done"
