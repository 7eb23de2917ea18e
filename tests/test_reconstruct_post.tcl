# Reconstruction post-script tests

# Give the tracked level at one instant
proc reconstruct_level {t gain freq drift} {
    set span 1.2281e-6
    expr {0.42 + (2e-3 + $drift) * $t / $span + $gain * 0.02 * sin(2 * acos(-1) * $freq * $t + 0.7)}
}

# Write one record of strobe and held output as the bench's wrdata does
# The held output tracks while the strobe is high and keeps the level of the
# middle of the strobe fall, and a slow 2 mV ramp runs under every record.
proc reconstruct_record {path {gain 0} {freq 250e6} {delay 1e-9} {drift 0}} {
    set vdd 1.8
    set period 12.04e-9
    set edge 100e-12
    set span 1.2281e-6
    set channel [open $path w]
    puts $channel [format "%.12e %.12e %.12e" 0.0 $vdd [reconstruct_level 0.0 $gain $freq $drift]]
    for {set k 0} {1} {incr k} {
        set fall [expr {$delay + $k * $period}]
        set rise [expr {$fall + $period - 1e-9}]
        if {$rise + $edge > $span} {
            break
        }
        set held [reconstruct_level [expr {$fall + $edge / 2}] $gain $freq $drift]
        foreach t [list $fall [expr {$fall + $edge}] $rise [expr {$rise + $edge}]] \
                strobe [list $vdd 0.0 0.0 $vdd] {
            set value [expr {$strobe > 0 ? [reconstruct_level $t $gain $freq $drift] : $held}]
            puts $channel [format "%.12e %.12e %.12e" $t $strobe $value]
        }
    }
    close $channel
}

# Write the records into a fresh run folder, run the post script there and return its figures
# Each record is a file name and the arguments after the path of reconstruct_record.
proc reconstruct_write {records folder} {
    foreach {name arguments} $records {
        reconstruct_record [file join $folder $name] {*}$arguments
    }
}
proc reconstruct_run {records} {
    return [post_figures reconstruct.tcl {250e6 1e6} [list reconstruct_write $records]]
}

foreach {fast slow} {0.8 1.0 1.0 0.8} {
    set ratio [expr {$fast / $slow}]
    case reconstruct_ratio_$ratio [string map [list FAST $fast SLOW $slow RATIO $ratio] {
        set figures [reconstruct_run {quiet.dat {} sine_fast.dat {FAST 250e6} sine_slow.dat {SLOW 1e6}}]
        check_close amplitude_fast_mv [dict get $figures amplitude_fast_mv] [expr {20 * FAST}] 0.01
        check_close amplitude_slow_mv [dict get $figures amplitude_slow_mv] [expr {20 * SLOW}] 0.01
        check_close amplitude_ratio [dict get $figures amplitude_ratio] RATIO 0.002
    }]
}

case reconstruct_accepts_small_drift {
    set figures [reconstruct_run {quiet.dat {} sine_fast.dat {0.8 250e6 1e-9 5e-5} sine_slow.dat {1.0 1e6 1e-9 5e-5}}]
    check_close amplitude_ratio [dict get $figures amplitude_ratio] 0.8 0.002
}

# The samples span 97 % of the record, so 0.2 mV over the record reads 0.194 mV
case reconstruct_rejects_drift {
    check_error "*detrend: residual slope 0.0001941 V over the record exceeds 0.0001 V*" {
        reconstruct_run {quiet.dat {} sine_fast.dat {0.8 250e6} sine_slow.dat {1.0 1e6 1e-9 2e-4}}
    }
}

case reconstruct_rejects_shifted_quiet_strobes {
    check_error "*sine_fast.dat: strobes differ from the quiet record*" {
        reconstruct_run {quiet.dat {0 250e6 1.005e-9} sine_fast.dat {0.8 250e6} sine_slow.dat {1.0 1e6}}
    }
}

case reconstruct_rejects_missing_record {
    check_error "*sine_slow.dat: no such file*" {
        reconstruct_run {quiet.dat {} sine_fast.dat {0.8 250e6}}
    }
}
