# Test-mode post-script tests

# Write a count window as the bench's wrdata does and return the true tally
# Each held sample is a 250 MHz sine of 50 mV peak taken at the middle of the
# strobe fall, and the comparator trips at trip above VREF on the sample of
# its own strobe, or of the one before when previous is set. The counter shows
# the tally plus miscount once the window closes.
proc testmode_window {path trip previous miscount {drop ""}} {
    set vdd 1.8
    set period 10.37e-9
    set end 2.72e-6
    set vref 0.34
    set names {clk out hold vref done ones8 ones7 ones6 ones5 ones4 ones3 ones2 ones1 ones0}

    # Take the samples and the decisions
    set samples {}
    set decisions {}
    for {set k 0} {$k * $period < $end} {incr k} {
        set taken [expr {$k * $period + 1.05e-9}]
        lappend samples [expr {$vref + 0.05 * sin(2 * acos(-1) * 250e6 * $taken)}]
        set judged [lindex $samples [expr {$previous ? max($k - 1, 0) : $k}]]
        lappend decisions [expr {$judged - $vref > $trip}]
    }

    # Count the 256 decisions after the window opens, two clock falls after
    # the first one that sees start high
    set opening [expr {int(ceil((20.1e-9 - 6.15e-9) / $period)) + 2}]
    set tally 0
    foreach decision [lrange $decisions [expr {$opening + 1}] [expr {$opening + 256}]] {
        incr tally $decision
    }
    set count [expr {$tally + $miscount}]
    set closing [expr {($opening + 256) * $period + 6.4e-9}]

    # Write the rows of each comparator cycle
    set rows {}
    for {set k 0} {$k < [llength $samples]} {incr k} {
        set start [expr {$k * $period}]
        set before [lindex $samples [expr {max($k - 1, 0)}]]
        set held [lindex $samples $k]
        set out [expr {$vdd * [lindex $decisions $k]}]
        lappend rows $start 0 0 $before \
            [expr {$start + 1.1e-9}] 0 0 $held \
            [expr {$start + 2.0e-9}] 0 0 $held \
            [expr {$start + 2.1e-9}] $vdd 0 $held \
            [expr {$start + 2.3e-9}] $vdd 0 $held \
            [expr {$start + 2.35e-9}] $vdd $out $held \
            [expr {$start + 6.1e-9}] $vdd $out $held \
            [expr {$start + 6.2e-9}] 0 $out $held \
            [expr {$start + 6.3e-9}] 0 $out $held \
            [expr {$start + 6.35e-9}] 0 0 $held
    }
    lappend rows $end 0 0 [lindex $samples end]
    set dropped [expr {[lsearch -exact $names $drop] + 1}]
    set channel [open $path w]
    foreach {t clk out hold} $rows {
        if {$t > $end} {
            continue
        }
        set done 0
        set ones 0
        if {$t >= $closing} {
            set done $vdd
            set ones $count
        }
        set row [list $t $clk $out $hold $vref $done]
        for {set bit 8} {$bit >= 0} {incr bit -1} {
            lappend row [expr {$vdd * (($ones >> $bit) & 1)}]
        }
        if {$dropped > 0} {
            set row [lreplace $row $dropped $dropped]
        }
        puts $channel [join [lmap value $row {format %.12e $value}] " "]
    }
    close $channel
    return $tally
}

# Run the post script on one window and return its figures with the true tally
proc testmode_write {arguments folder} {
    set ::testmode_tally [testmode_window [file join $folder window.dat] {*}$arguments]
}
proc testmode_run {args} {
    set ::testmode_tally {}
    set figures [post_figures testmode.tcl {} [list testmode_write $args]]
    dict set figures tally $::testmode_tally
    return $figures
}

foreach trip {0.01 -0.01} {
    case testmode_trip_$trip [string map [list TRIP $trip] {
        set figures [testmode_run TRIP 0 0]
        set tally [dict get $figures tally]
        if {[dict get $figures ones] != $tally || [dict get $figures tallied_ones] != $tally} {
            error "ones [dict get $figures ones] and tallied_ones [dict get $figures tallied_ones], expected $tally"
        }
        check_close count_error [dict get $figures count_error] 0 0
        check_close decision_errors [dict get $figures decision_errors] 0 0
        check_close trip_offset_mv [dict get $figures trip_offset_mv] [expr {TRIP * 1e3}] 1.5
        check_close done [dict get $figures done] 1 0
        if {[dict get $figures judged] < 200} {
            error "only [dict get $figures judged] decisions judged"
        }
    }]
}

case testmode_reports_miscount {
    set figures [testmode_run 0.01 0 3]
    set tally [dict get $figures tally]
    check_close ones [dict get $figures ones] [expr {$tally + 3}] 0
    check_close tallied_ones [dict get $figures tallied_ones] $tally 0
    check_close count_error [dict get $figures count_error] 3 0
    check_close decision_errors [dict get $figures decision_errors] 0 0
}

case testmode_reports_previous_sample_decisions {
    set figures [testmode_run 0.01 1 0]
    if {[dict get $figures decision_errors] == 0} {
        error "decision_errors is 0 on decisions taken on the previous sample"
    }
}

case testmode_rejects_missing_column {
    check_error "*window.dat line 1: 14 fields, expected 15*" {
        testmode_run 0.01 0 0 done
    }
}
