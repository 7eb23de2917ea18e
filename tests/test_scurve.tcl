# S-curve width tests

# Decide a seeded Gaussian-noise comparator over an even ramp
proc noisy_decisions {low high count trip sigma falling} {
    expr {srand(7)}
    set inputs {}
    set decisions {}
    for {set k 0} {$k < $count} {incr k} {
        set input [expr {$low + ($high - $low) * $k / ($count - 1)}]
        set noise [expr {sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
        set decision [expr {$input + $sigma * $noise > $trip}]
        if {$falling} {
            set decision [expr {!$decision}]
        }
        lappend inputs $input
        lappend decisions $decision
    }
    return [list $inputs $decisions]
}

case scurve_known_width {
    lassign [noisy_decisions -1e-3 1e-3 4000 0.1e-3 0.2e-3 0] inputs decisions
    set result [measure::scurve $inputs $decisions]
    check_close "sigma" [dict get $result sigma] 0.2e-3 0.03e-3
    check_close "trip" [dict get $result trip] 0.1e-3 0.03e-3
}

case scurve_twice_the_width {
    lassign [noisy_decisions -2e-3 2e-3 4000 -0.2e-3 0.4e-3 0] inputs decisions
    set result [measure::scurve $inputs $decisions]
    check_close "sigma" [dict get $result sigma] 0.4e-3 0.06e-3
    check_close "trip" [dict get $result trip] -0.2e-3 0.06e-3
}

case scurve_falling_and_shuffled {
    lassign [noisy_decisions -1e-3 1e-3 4000 0.1e-3 0.2e-3 1] inputs decisions
    set result [measure::scurve [lreverse $inputs] [lreverse $decisions]]
    check_close "sigma" [dict get $result sigma] 0.2e-3 0.03e-3
    check_close "trip" [dict get $result trip] 0.1e-3 0.03e-3
    if {[dict get $result rising]} {
        error "a falling curve was read as rising"
    }
}

case scurve_rejects_bad_input {
    lassign [noisy_decisions -1e-3 1e-3 400 0 0.2e-3 0] inputs decisions
    check_error "scurve: 399 decisions for 400 inputs" { measure::scurve $inputs [lrange $decisions 1 end] }
    check_error "scurve: decision is not 0 or 1: 0.5" { measure::scurve $inputs [lreplace $decisions 3 3 0.5] }
    check_error "scurve: not a number: x" { measure::scurve [lreplace $inputs 3 3 x] $decisions }
    check_error "scurve: every decision is the same" { measure::scurve $inputs [lrepeat 400 1] }
    check_error "scurve: 50 decisions, at least 100 needed" { measure::scurve [lrange $inputs 0 49] [lrange $decisions 0 49] }
}

case scurve_rejects_a_short_ramp {
    lassign [noisy_decisions -0.3e-3 0.3e-3 2000 0 0.2e-3 0] inputs decisions
    check_error "scurve: the ramp does not reach three widths*" { measure::scurve $inputs $decisions }
}

case scurve_rejects_a_noiseless_step {
    lassign [noisy_decisions -1e-3 1e-3 400 0 0 0] inputs decisions
    check_error "scurve: 0 decisions on the wrong side*" { measure::scurve $inputs $decisions }
}

# Trace the expected count of a Gaussian-noise comparator
proc traced_counts {trip sigma falling} {
    set curve {}
    for {set k -12} {$k <= 12} {incr k} {
        set input [expr {$trip + $k * 0.25}]
        set share [expr {0.5 * (1 + erf_approx(($input - $trip) / ($sigma * sqrt(2))))}]
        if {$falling} {
            set share [expr {1 - $share}]
        }
        lappend curve [list $input [expr {int(round(256 * $share))}]]
    }
    return $curve
}

proc tcl::mathfunc::erf_approx {x} {
    # Abramowitz and Stegun 7.1.26, within 1.5e-7
    set sign [expr {$x < 0 ? -1 : 1}]
    set x [expr {abs($x)}]
    set t [expr {1 / (1 + 0.3275911 * $x)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741 + $t * (-1.453152027 + $t * 1.061405429))))}]
    return [expr {$sign * (1 - $poly * exp(-$x * $x))}]
}

case count_width_known_sigma {
    check_close "width of a falling count" [measure::count_width [traced_counts 300.0 0.5 1] 256] 0.5 0.05
    check_close "width of a rising count" [measure::count_width [traced_counts 300.0 0.5 0] 256] 0.5 0.05
    check_close "width of twice the noise" [measure::count_width [traced_counts 300.0 1.0 1] 256] 1.0 0.1
    check_close "width of a shuffled count" [measure::count_width [lreverse [traced_counts 300.0 0.5 1]] 256] 0.5 0.05
}

case count_width_rejects_bad_input {
    check_error "count_width: 3 points, at least 5 needed" { measure::count_width {{1 0} {2 100} {3 256}} 256 }
    check_error "count_width: unreadable point: 2 x" { measure::count_width {{1 0} {2 x} {3 100} {4 200} {5 256}} 256 }
    check_error "count_width: the count does not cross 215 of 256" { measure::count_width {{1 0} {2 50} {3 100} {4 150} {5 200}} 256 }
}
