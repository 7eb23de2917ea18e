# Effective aperture of the sampling switch

source [file join [file dirname [info script]] measure.tcl]

namespace eval aperture {}

# Weigh each instant of the input in the held sample
# The hold node obeys C dv/dt = (x - v) / (R_source + R_on(V_gate(t))), so
# the held value is the input weighted by g(t) exp(-integral of g from t on),
# with g = 1/((R_source + R_on) C). Each step of the uniform grid is exact for
# an input and a resistance held over the step.
proc aperture::weight {times gate sweep_volts sweep_ohms source_ohms cap step} {
    if {$step <= 0 || $cap <= 0 || $source_ohms < 0} {
        error "weight: step, capacitance and source resistance must be positive"
    }
    set first [lindex $times 0]
    set count [expr {int(([lindex $times end] - $first) / $step) + 1}]
    if {$count < 16} {
        error "weight: the gate record spans fewer than 16 steps"
    }
    set grid {}
    for {set k 0} {$k < $count} {incr k} {
        lappend grid [expr {$first + $k * $step}]
    }
    set volts [measure::interp $times $gate $grid]

    # Clip the gate's ringing to the sweep
    # A gate a few tens of millivolts below the sweep's first point is off
    # as hard as at that point, so it is read there. Further out is an error.
    set low [lindex $sweep_volts 0]
    set high [lindex $sweep_volts end]
    set clipped {}
    foreach volt $volts {
        if {$volt < $low - 0.1 || $volt > $high + 0.1} {
            error "weight: gate at $volt V lies outside the sweep $low to $high V"
        }
        lappend clipped [expr {min(max($volt, $low), $high)}]
    }
    set ohms [measure::interp $sweep_volts $sweep_ohms $clipped]

    # Walk back from the end, where the switch is off
    set weights [lrepeat $count 0.0]
    set kept 1.0
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set resistance [expr {$source_ohms + [lindex $ohms $k]}]
        if {$resistance <= 0} {
            error "weight: resistance [format %.3g $resistance] ohm at [lindex $grid $k] s"
        }
        set taken [expr {1.0 - exp(-$step / ($resistance * $cap))}]
        lset weights $k [expr {$kept * $taken}]
        set kept [expr {$kept * (1.0 - $taken)}]
    }

    # Refuse a record that starts before the hold node has forgotten its start
    if {$kept > 1e-3} {
        error "weight: [format %.2g $kept] of the sample is left on the record's first instant"
    }
    return [list $grid $weights]
}

# Evaluate the magnitude of the sampling transfer at one frequency
proc aperture::magnitude {times weights freq} {
    set angle [expr {2 * acos(-1) * $freq}]
    set re 0.0
    set im 0.0
    set total 0.0
    foreach t $times w $weights {
        set re [expr {$re + $w * cos($angle * $t)}]
        set im [expr {$im - $w * sin($angle * $t)}]
        set total [expr {$total + $w}]
    }
    return [expr {hypot($re, $im) / $total}]
}

# Find the -3 dB frequency of the sampling transfer
proc aperture::bandwidth {times weights} {
    set target [expr {1 / sqrt(2)}]
    set below 0.0
    set above {}
    for {set f 50e6} {$f <= 100e9} {set f [expr {$f * 1.05}]} {
        if {[magnitude $times $weights $f] < $target} {
            set above $f
            break
        }
        set below $f
    }
    if {$above eq {}} {
        error "bandwidth: no -3 dB crossing below 100 GHz"
    }
    return [measure::bisect_below [list aperture::magnitude $times $weights] $below $above $target 30]
}

# Find the effective sampling instant, the centroid of the weights
proc aperture::instant {times weights} {
    set moment 0.0
    set total 0.0
    foreach t $times w $weights {
        set moment [expr {$moment + $w * $t}]
        set total [expr {$total + $w}]
    }
    return [expr {$moment / $total}]
}

# Evaluate sin(x)/x
proc aperture::sinc {x} {
    return [expr {$x == 0 ? 1.0 : sin($x) / $x}]
}

# Evaluate the aperture formula sinc(w tau2) / (sinc(w tau2) + j w tau1)
proc aperture::formula {tau1 tau2 freq} {
    set omega [expr {2 * acos(-1) * $freq}]
    set sinc [sinc [expr {$omega * $tau2}]]
    return [expr {abs($sinc) / hypot($sinc, $omega * $tau1)}]
}

# Find the tau1 that puts the formula's -3 dB point at a given frequency
# At -3 dB the formula has w tau1 = sinc(w tau2).
proc aperture::tau1 {f3db tau2} {
    set omega [expr {2 * acos(-1) * $f3db}]
    set sinc [sinc [expr {$omega * $tau2}]]
    if {$sinc <= 0} {
        error "tau1: the aperture's sinc has passed zero below [format %.3g $f3db] Hz"
    }
    return [expr {$sinc / $omega}]
}
