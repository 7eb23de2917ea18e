# Step bandwidth tests

# Build a single-pole step of tau 50 ps, equivalent-time sampled at 2 ps
proc pole_step {height edge {ramp 0}} {
    set tau 50e-12
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 2e-12}]
        set v [expr {0.42 + $ramp * $k / 1000.0}]
        if {$t >= $edge} {
            set v [expr {$v + $height * (1 - exp(-($t - $edge) / $tau))}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

set pole_f3db [expr {1 / (2 * acos(-1) * 50e-12)}]

case step_single_pole {
    lassign [pole_step 0.02 201.3e-12] times values
    set f3db [measure::step_bandwidth $times $values]
    check_close "f3db over 1/(2 pi tau)" [expr {$f3db / $::pole_f3db}] 1 0.02
}

case step_falling_edge_same_bandwidth {
    lassign [pole_step 0.02 201.3e-12] times values
    set rising [measure::step_bandwidth $times $values]
    lassign [pole_step -0.02 201.3e-12] times values
    set falling [measure::step_bandwidth $times $values]
    check_close "falling over rising" [expr {$falling / $rising}] 1 1e-6
}

foreach edge {100e-12 333.7e-12 801e-12} {
    case step_small_ramp_edge_$edge [string map [list EDGE $edge] {
        lassign [pole_step 0.02 EDGE 1e-4] times values
        set f3db [measure::step_bandwidth $times $values]
        check_close "f3db over 1/(2 pi tau)" [expr {$f3db / $::pole_f3db}] 1 0.02
    }]
}

case step_rejects_flat_record {
    lassign [pole_step 0 200e-12] times values
    check_error "step_bandwidth: the record holds no step" {
        measure::step_bandwidth $times $values
    }
}

case step_rejects_pulse {
    set times {}
    set values {}
    for {set k 0} {$k < 100} {incr k} {
        lappend times [expr {$k * 2e-12}]
        lappend values [expr {($k > 30 && $k < 60) ? 0.44 : 0.42}]
    }
    check_error "step_bandwidth: the record holds no step" {
        measure::step_bandwidth $times $values
    }
}

case step_rejects_few_points {
    check_error "step_bandwidth: 8 samples are too few" {
        measure::step_bandwidth {0 1 2 3 4 5 6 7} {0 0 0 0 1 1 1 1}
    }
}

case step_rejects_uneven_spacing {
    lassign [pole_step 0.02 201.3e-12] times values
    lset times 500 [expr {[lindex $times 500] + 0.5e-12}]
    check_error "step_bandwidth: non-uniform time step at index 500" {
        measure::step_bandwidth $times $values
    }
}

# Step overshoot tests

# Build a step with a tail that decays after the edge
proc tail_step {height edge tail} {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 2e-12}]
        set v 0.42
        if {$t >= $edge} {
            set v [expr {$v + $height * (1 + $tail * exp(-($t - $edge) / 150e-12))}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

case overshoot_known_tail {
    lassign [tail_step 0.02 300e-12 0.05] times values
    set ratio [measure::step_overshoot $times $values 1e-9]
    set expected [expr {1.05 / (1 + 0.05 * exp(-1e-9 / 150e-12))}]
    check_close "peak over 1 ns later" $ratio $expected 1e-4
}

case overshoot_falling_step_same {
    lassign [tail_step 0.02 300e-12 0.05] times values
    set rising [measure::step_overshoot $times $values 1e-9]
    lassign [tail_step -0.02 300e-12 0.05] times values
    set falling [measure::step_overshoot $times $values 1e-9]
    check_close "falling over rising" [expr {$falling / $rising}] 1 1e-9
}

case overshoot_single_pole_is_one {
    lassign [pole_step 0.02 201.3e-12] times values
    set ratio [measure::step_overshoot $times $values 1e-9]
    check_close "peak over 1 ns later" $ratio 1 1e-4
}

case overshoot_rejects_short_record {
    lassign [tail_step 0.02 1500e-12 0.05] times values
    check_error "step_overshoot: the step rises less than 1e-09 s before the record ends" {
        measure::step_overshoot $times $values 1e-9
    }
}

case overshoot_rejects_flat_record {
    lassign [tail_step 0 300e-12 0.05] times values
    check_error "step_overshoot: the record holds no step" {
        measure::step_overshoot $times $values 1e-9
    }
}
