# Detrend tests

# Build a sine record over one period on a common ramp, with its quiet record
proc ramp_records {phase common residual} {
    set freq 250e6
    set step [expr {1.0 / $freq / 100}]
    set span [expr {99 * $step}]
    set times {}
    set signal {}
    set quiet {}
    for {set k 0} {$k < 100} {incr k} {
        set t [expr {2e-9 + $k * $step}]
        set baseline [expr {0.42 + $common * $k / 99.0}]
        lappend times $t
        lappend quiet [expr {$baseline + 3e-4}]
        lappend signal [expr {$baseline + $residual * $k / 99.0 + 5e-3 * sin(2 * acos(-1) * $freq * $t + $phase)}]
    }
    return [list $times $signal $quiet]
}

foreach phase {0.0 0.8 1.6 3.1 4.5} {
    case detrend_removes_ramp_phase_$phase [string map [list PHASE $phase] {
        lassign [ramp_records PHASE 5e-3 5e-5] times signal quiet
        lassign [measure::detrend $times $signal $quiet 1e-4 250e6] samples drift
        check_close "residual slope over the record" $drift 5e-5 1e-9
        foreach t $times v $samples {
            check_close "detrended sample at $t" $v [expr {5e-3 * sin(2 * acos(-1) * 250e6 * $t + PHASE)}] 1e-9
        }
        set fit [measure::sine_fit $times $samples 250e6]
        check_close amplitude [dict get $fit amplitude] 5e-3 1e-9
    }]
}

case detrend_rejects_residual_slope {
    lassign [ramp_records 1.6 5e-3 2e-4] times signal quiet
    check_error "detrend: residual slope 0.0002 V over the record exceeds 0.0001 V" {
        measure::detrend $times $signal $quiet 1e-4 250e6
    }
}

case detrend_rejects_falling_residual_slope {
    lassign [ramp_records 0.8 5e-3 -2e-4] times signal quiet
    check_error "detrend: residual slope -0.0002 V*" {
        measure::detrend $times $signal $quiet 1e-4 250e6
    }
}

case detrend_line_only {
    set times {}
    set signal {}
    set quiet {}
    for {set k 0} {$k < 50} {incr k} {
        lappend times [expr {$k * 1e-9}]
        lappend quiet [expr {0.4 + 1e-3 * $k / 49.0}]
        lappend signal [expr {0.41 + 1.06e-3 * $k / 49.0}]
    }
    lassign [measure::detrend $times $signal $quiet 1e-4] samples drift
    check_close "residual slope over the record" $drift 6e-5 1e-12
    foreach v $samples {
        check_close "detrended sample" $v 0 1e-12
    }
}

case detrend_line_only_rejects_sine {
    lassign [ramp_records 0.0 0 0] times signal quiet
    check_error "detrend: residual slope*exceeds*" {
        measure::detrend $times $signal $quiet 1e-4
    }
}

case detrend_rejects_unequal_records {
    check_error "detrend: signal, quiet record and times differ in length" {
        measure::detrend {0 1 2} {0 1 2} {0 1} 1e-4
    }
}
