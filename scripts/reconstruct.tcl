# Reconstruction of a strobed rail sine

source [file join [file dirname [info script]] measure.tcl]

measure::enter_run_folder

# Read strobe and held output
proc load_record {path} {
    set times {}
    set strobe {}
    set held {}
    foreach row [measure::read_columns $path 3] {
        lassign $row t s h
        lappend times $t
        lappend strobe $s
        lappend held $h
    }
    return [list $times $strobe $held]
}

# Find the sampling instants, just before each next strobe rise
proc sample_times {times strobe} {
    set level [expr {[measure::worst $strobe max] / 2.0}]
    set at {}
    foreach rise [lrange [measure::crossings $times $strobe $level rise] 1 end] {
        lappend at [expr {$rise - 0.3e-9}]
    }
    if {[llength $at] < 50} {
        error "only [llength $at] strobes in the record"
    }
    return $at
}

# Sample one record at the quiet record's instants
proc held_samples {path at} {
    lassign [load_record $path] times strobe held
    foreach mine [sample_times $times $strobe] theirs $at {
        if {$mine eq {} || $theirs eq {} || abs($mine - $theirs) > 1e-12} {
            error "$path: strobes differ from the quiet record"
        }
    }
    return [measure::interp $times $held $at]
}

# Fit one record against the quiet one
proc record_amplitude {path at quiet freq} {
    set values [held_samples $path $at]
    set period [expr {([lindex $at end] - [lindex $at 0]) / ([llength $at] - 1)}]
    set alias [expr {abs($freq - round($freq * $period) / $period)}]
    lassign [measure::detrend $at $values $quiet 1e-4 $alias] difference drift
    set fit [measure::sine_fit $at $difference $alias]
    puts [format "reconstruct: %s drift %.4f mV, amplitude %.4f mV" $path [expr {$drift * 1e3}] [expr {[dict get $fit amplitude] * 1e3}]]
    return [dict get $fit amplitude]
}

lassign $argv fast slow
puts "reconstruct: reading held samples"
lassign [load_record quiet.dat] times strobe held
set at [sample_times $times $strobe]
set quiet [measure::interp $times $held $at]
set amplitude_fast [record_amplitude sine_fast.dat $at $quiet $fast]
set amplitude_slow [record_amplitude sine_slow.dat $at $quiet $slow]
if {$amplitude_slow <= 0} {
    error "no 1 MHz response"
}
puts [format "amplitude_fast_mv = %.4f" [expr {$amplitude_fast * 1e3}]]
puts [format "amplitude_slow_mv = %.4f" [expr {$amplitude_slow * 1e3}]]
puts [format "amplitude_ratio = %.4f" [expr {$amplitude_fast / $amplitude_slow}]]
