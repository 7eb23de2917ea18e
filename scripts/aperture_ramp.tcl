# Aperture formula against the linear-ramp bench

source [file join [file dirname [info script]] aperture.tcl]

measure::enter_run_folder

# Read the bench's figures and its R_on sweep
puts "aperture_ramp: reading the sweep"
set summary {}
foreach row [measure::read_columns summary.dat 2] {
    lappend summary [lindex $row 1]
}
if {[llength $summary] != 7} {
    error "aperture_ramp: summary.dat holds [llength $summary] figures, expected 7"
}
lassign $summary full threshold turn_on cap source simulated_slow simulated_fast
set volts {}
set ohms {}
foreach row [measure::read_columns ron.dat 2] {
    lappend volts [lindex $row 0]
    lappend ohms [lindex $row 1]
}

# Evaluate the formula for each ramp
# tau2 is the ramp's time through the slice. tau1 comes from the R_on sweep
# under the same ramp, as the tracking time constant that puts the formula's
# -3 dB point where the switch's time-varying resistance puts it.
set lead 0.6e-9
foreach slope {1e9 5e9} name {slow fast} simulated [list $simulated_slow $simulated_fast] {
    set fall [expr {$full / $slope}]
    set times [list 0.0 $lead [expr {$lead + $fall}] [expr {$lead + $fall + 0.5e-9}]]
    set gate [list $full $full 0.0 0.0]
    lassign [aperture::weight $times $gate $volts $ohms $source $cap 0.2e-12] grid weights
    set f3db [aperture::bandwidth $grid $weights]
    set tau2 [expr {($turn_on - $threshold) / $slope}]
    set tau1 [aperture::tau1 $f3db $tau2]
    set error [expr {100.0 * ($f3db - $simulated) / $simulated}]
    set suffix [expr {$name eq "fast" ? "_fast" : ""}]
    puts "aperture_ramp: $name ramp, tau1 [format %.1f [expr {$tau1 * 1e12}]] ps, tau2 [format %.1f [expr {$tau2 * 1e12}]] ps"
    puts [format "tau1%s_ps = %.2f" $suffix [expr {$tau1 * 1e12}]]
    puts [format "tau2%s_ps = %.2f" $suffix [expr {$tau2 * 1e12}]]
    puts [format "f3db_formula%s_ghz = %.4f" $suffix [expr {$f3db / 1e9}]]
    puts [format "signed_error%s_pct = %.3f" $suffix $error]
    puts [format "error%s_pct = %.3f" $suffix [expr {abs($error)}]]
}
