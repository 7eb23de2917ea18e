# Sine fit tests

# Build one equivalent-time period of 100 samples
proc sine_record {amplitude phase offset slope} {
    set freq 250e6
    set step [expr {1.0 / $freq / 100}]
    set times {}
    set values {}
    for {set k 0} {$k < 100} {incr k} {
        set t [expr {1.3e-9 + $k * $step}]
        lappend times $t
        lappend values [expr {$offset + $slope * $t + $amplitude * sin(2 * acos(-1) * $freq * $t + $phase)}]
    }
    return [list $times $values]
}

case sine_known_amplitude_phase_offset {
    lassign [sine_record 5e-3 0.7 0.42 0] times values
    set fit [measure::sine_fit $times $values 250e6]
    check_close amplitude [dict get $fit amplitude] 5e-3 1e-9
    check_close phase [dict get $fit phase] 0.7 1e-6
    check_close offset [dict get $fit offset] 0.42 1e-9
    check_close "slope over the record" [expr {[dict get $fit slope] * 4e-9}] 0 1e-9
    check_close "rms residual" [dict get $fit rms_residual] 0 1e-9
}

case sine_negative_phase {
    lassign [sine_record 2e-3 -2.0 0.0 0] times values
    set fit [measure::sine_fit $times $values 250e6]
    check_close amplitude [dict get $fit amplitude] 2e-3 1e-9
    check_close phase [dict get $fit phase] -2.0 1e-6
}

case sine_pure_cosine {
    lassign [sine_record 1e-3 [expr {acos(-1) / 2}] 0.1 0] times values
    set fit [measure::sine_fit $times $values 250e6]
    check_close amplitude [dict get $fit amplitude] 1e-3 1e-9
    check_close phase [dict get $fit phase] [expr {acos(-1) / 2}] 1e-6
}

case sine_with_slope {
    lassign [sine_record 5e-3 1.1 0.42 5e4] times values
    set fit [measure::sine_fit $times $values 250e6]
    check_close amplitude [dict get $fit amplitude] 5e-3 1e-9
    check_close slope [dict get $fit slope] 5e4 1e-3
    check_close offset [dict get $fit offset] 0.42 1e-9
}

case sine_rejects_bad_input {
    check_error "sine_fit: frequency must be positive*" { measure::sine_fit {0 1 2 3 4 5} {0 1 0 1 0 1} 0 }
    check_error "fit: 3 samples are too few*" { measure::sine_fit {0 1e-9 2e-9} {0 1 0} 250e6 }
    check_error "fit: 3 times against 2 values" { measure::sine_fit {0 1e-9 2e-9} {0 1} 250e6 }
}
