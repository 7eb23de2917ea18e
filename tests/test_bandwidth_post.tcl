# Bandwidth post-script tests

# Write piecewise-linear waves on the union of their breakpoints
# Each wave is a flat list of times and values. Times that print alike are
# written once, because the reader needs strictly increasing times.
proc bandwidth_write {path end waves} {
    set times [list $end]
    foreach wave $waves {
        foreach {t v} $wave {
            if {$t <= $end} {
                lappend times $t
            }
        }
    }
    set cursors [lrepeat [llength $waves] 0]
    set previous ""
    set channel [open $path w]
    foreach t [lsort -real -unique $times] {
        set stamp [format %.12e $t]
        if {$stamp eq $previous} {
            continue
        }
        set previous $stamp
        set row [list $stamp]
        set w 0
        foreach wave $waves {
            set i [lindex $cursors $w]
            while {$i + 3 < [llength $wave] && [lindex $wave [expr {$i + 2}]] <= $t} {
                incr i 2
            }
            lset cursors $w $i
            lassign [lrange $wave $i [expr {$i + 3}]] t0 v0 t1 v1
            if {$t1 eq "" || $t <= $t0} {
                set v $v0
            } else {
                set v [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
            }
            lappend row [format %.12e $v]
            incr w
        }
        puts $channel [join $row " "]
    }
    close $channel
}

# Write the quiet and step records with a single-pole response of corner f3db
# The timing is the bench's. The sampling instant trails the middle of the
# strobe fall by 0.3 ns, and a slow settle toward the pulse train's mean runs
# under both records.
proc bandwidth_records {folder f3db} {
    set vdd 1.8
    set period 10.01e-9
    set first_fall 1e-9
    set first_edge 2.5e-9
    set end 2.32e-6
    set tau [expr {1 / (2 * acos(-1) * $f3db)}]
    set mean [expr {0.7 + 0.4 * 3.02e-9 / 10e-9}]
    set gain 0.25

    # Build the strobe and the two tester sources
    set falls {}
    for {set fall $first_fall} {$fall < $end} {set fall [expr {$fall + $period}]} {
        lappend falls $fall
    }
    set strobe [list 0.0 $vdd]
    foreach fall $falls {
        lappend strobe $fall $vdd [expr {$fall + 100e-12}] 0.0 \
            [expr {$fall + $period - 1.1e-9}] 0.0 [expr {$fall + $period - 1e-9}] $vdd
    }
    set pulses [list 0.0 0.7]
    for {set edge $first_edge} {$edge < $end} {set edge [expr {$edge + 10e-9}]} {
        lappend pulses $edge 0.7 [expr {$edge + 20e-12}] 1.1 \
            [expr {$edge + 3.02e-9}] 1.1 [expr {$edge + 3.04e-9}] 0.7
    }
    set steady [list 0.0 0.7 $first_edge 0.7 [expr {$first_edge + 20e-12}] $mean]

    # Hold each sample from the middle of its strobe fall
    set first_middle [expr {$first_edge + 10e-12}]
    set quiet_held [list 0.0 0.35]
    set step_held [list 0.0 0.35]
    set quiet_level 0.35
    set step_level 0.35
    foreach fall $falls {
        set taken [expr {$fall + 50e-12}]
        set slow 0.0
        set fast 0.0
        if {$taken > $first_middle} {
            set slow [expr {$gain * ($mean - 0.7) * (1 - exp(-($taken - $first_middle) / 50e-9))}]
            set edge [expr {$first_middle + 10e-9 * round(($taken - $first_middle) / 10e-9)}]
            set lag [expr {$taken - $edge + 0.3e-9}]
            set pole [expr {$lag > 0 ? 1 - exp(-$lag / $tau) : 0.0}]
            set fast [expr {$gain * (0.4 * $pole - ($mean - 0.7))}]
        }
        lappend quiet_held $fall $quiet_level
        lappend step_held $fall $step_level
        set quiet_level [expr {0.35 + $slow}]
        set step_level [expr {0.35 + $slow + $fast}]
        lappend quiet_held [expr {$fall + 100e-12}] $quiet_level
        lappend step_held [expr {$fall + 100e-12}] $step_level
    }

    bandwidth_write [file join $folder quiet.dat] $end [list $strobe $steady $quiet_held]
    bandwidth_write [file join $folder step.dat] $end [list $strobe $pulses $step_held]
}

# Write the records into a fresh run folder, run the post script there and return its figures
proc bandwidth_run {prepare} {
    return [post_figures bandwidth.tcl {} [list apply [list folder $prepare]]]
}

foreach f3db {3e9 1.5e9} {
    case bandwidth_single_pole_$f3db [string map [list F3DB $f3db] {
        set figures [bandwidth_run {bandwidth_records $folder F3DB}]
        check_close "f3db_ghz over its pole" [expr {[dict get $figures f3db_ghz] / (F3DB / 1e9)}] 1 0.03
        check_close step_mv [dict get $figures step_mv] 100 0.2
    }]
}

case bandwidth_rejects_garbled_record {
    check_error "*step.dat line 5: field 4 is not a number: 4.3O0e-01*" {
        bandwidth_run {
            bandwidth_records $folder 3e9
            set path [file join $folder step.dat]
            set channel [open $path r]
            set lines [split [read $channel] \n]
            close $channel
            lset lines 4 [lreplace [lindex $lines 4] 3 3 4.3O0e-01]
            set channel [open $path w]
            puts -nonewline $channel [join $lines \n]
            close $channel
        }
    }
}
