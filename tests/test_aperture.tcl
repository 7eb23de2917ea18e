# Effective aperture tests

source [file join $root scripts aperture.tcl]

# Sweep of a switch whose resistance drops from 1 Gohm to 20 ohm at 1 V
proc abrupt_sweep {} {
    return [list {0.0 0.999 1.001 2.0} {1e9 1e9 20.0 20.0}]
}

# Gate record that falls from 1.8 V to 0 in one step at a given instant
proc abrupt_gate {fall} {
    return [list [list 0.0 $fall [expr {$fall + 1e-15}] 1e-9] {1.8 1.8 0.0 0.0}]
}

case aperture_abrupt_switch_is_one_pole {
    lassign [abrupt_sweep] volts ohms
    lassign [abrupt_gate 600e-12] times gate
    lassign [aperture::weight $times $gate $volts $ohms 30.0 500e-15 0.1e-12] grid weights
    set f3db [aperture::bandwidth $grid $weights]
    set pole [expr {1 / (2 * acos(-1) * 50.0 * 500e-15)}]
    check_close "f3db over 1/(2 pi R C)" [expr {$f3db / $pole}] 1 0.005
}

case aperture_abrupt_switch_instant_one_tau_early {
    lassign [abrupt_sweep] volts ohms
    lassign [abrupt_gate 600e-12] times gate
    lassign [aperture::weight $times $gate $volts $ohms 30.0 500e-15 0.1e-12] grid weights
    set instant [aperture::instant $grid $weights]
    check_close "instant in ps" [expr {$instant * 1e12}] [expr {600 - 25}] 0.2
}

case aperture_linear_ramp_narrows_bandwidth {
    # A resistance that rises as the gate falls through 1 V to 0.5 V samples
    # later and over a wider aperture than the abrupt switch
    set volts {0.0 0.5 0.6 0.7 0.8 0.9 1.0 2.0}
    set ohms {1e9 1e6 400.0 200.0 120.0 80.0 50.0 20.0}
    set times {}
    set gate {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend times $t
        lappend gate [expr {max(0.0, min(1.8, 1.8 - 2e9 * ($t - 300e-12)))}]
    }
    lassign [aperture::weight $times $gate $volts $ohms 30.0 500e-15 0.1e-12] grid weights
    set f3db [aperture::bandwidth $grid $weights]
    set pole [expr {1 / (2 * acos(-1) * 50.0 * 500e-15)}]
    if {!($f3db < 0.95 * $pole)} {
        error "ramp bandwidth [format %.3g $f3db] Hz is not below the full-drive pole [format %.3g $pole] Hz"
    }
}

case aperture_tau1_puts_formula_at_bandwidth {
    foreach tau2 {0.0 15e-12 60e-12} {
        set tau1 [aperture::tau1 2.4e9 $tau2]
        check_close "formula at 2.4 GHz, tau2 $tau2" [aperture::formula $tau1 $tau2 2.4e9] [expr {1 / sqrt(2)}] 1e-9
    }
}

case aperture_tau1_rejects_sinc_past_zero {
    check_error "tau1: the aperture's sinc has passed zero*" {
        aperture::tau1 2e9 300e-12
    }
}

case aperture_rejects_short_record {
    lassign [abrupt_sweep] volts ohms
    lassign [abrupt_gate 20e-12] times gate
    check_error "weight: * of the sample is left on the record's first instant" {
        aperture::weight $times $gate $volts $ohms 30.0 500e-15 0.1e-12
    }
}

case aperture_reads_ringing_below_sweep_at_its_end {
    lassign [abrupt_sweep] volts ohms
    set times {0.0 600e-12 601e-12 1e-9}
    set gate {1.8 1.8 -0.05 -0.05}
    lassign [aperture::weight $times $gate $volts $ohms 30.0 500e-15 0.1e-12] grid weights
    set f3db [aperture::bandwidth $grid $weights]
    set pole [expr {1 / (2 * acos(-1) * 50.0 * 500e-15)}]
    check_close "f3db over 1/(2 pi R C)" [expr {$f3db / $pole}] 1 0.005
}

case aperture_rejects_gate_outside_sweep {
    lassign [abrupt_sweep] volts ohms
    set times {0.0 1e-9}
    set gate {2.5 2.5}
    check_error "weight: gate at 2.5 V lies outside the sweep 0.0 to 2.0 V" {
        aperture::weight $times $gate $volts $ohms 30.0 500e-15 0.1e-12
    }
}
