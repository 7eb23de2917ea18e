# Counter benches in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Take the seed from the command line, 1 by default
set seed 1
if {$argc > 0} {
    set seed [lindex $argv 0]
}
if {![string is integer -strict $seed]} {
    puts stderr "counter_bench: seed $seed is not an integer"
    exit 2
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build counter_bench]
}
file mkdir $folder

set benches {
    js_counter_tb       {tb/js_counter_tb.sv tb/js_counter_reference.sv rtl/js_counter.sv rtl/js_sampler_model.sv}
    js_counter_reset_tb {tb/js_counter_reset_tb.sv tb/js_counter_reference.sv rtl/js_counter.sv}
}

proc stop {message} {
    puts stderr "counter_bench: $message"
    exit 1
}

# Compile a bench into the run folder
proc compile {top sources} {
    global folder
    set image [file join $folder $top.vvp]
    file delete -force $image
    puts "counter_bench: compiling $top"
    flush stdout
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} output]} {
        puts $output
        stop "$top does not compile"
    }
    if {$output ne ""} {
        puts $output
    }
    if {![file exists $image]} {
        stop "iverilog wrote no image for $top"
    }
    return $image
}

# Run a bench, relay its progress and return its failures and unknown outputs
# Exactly one summary line must come from a bench that exits cleanly.
proc run {top image} {
    global seed
    puts "counter_bench: running $top with seed $seed"
    flush stdout
    set channel [open |[list vvp -n $image +seed=$seed 2>@1] r]
    set summaries {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\w+: failures = (\d+) unknown_outputs = (\d+)$} $line -> failures unknown]} {
            lappend summaries [list $failures $unknown]
            puts "counter_bench: $top has $failures failures and $unknown unknown outputs"
        } else {
            puts "  $line"
        }
        flush stdout
    }
    if {[catch {close $channel} message]} {
        stop "$top ended with an error: $message"
    }
    if {[llength $summaries] != 1} {
        stop "$top printed [llength $summaries] summary lines, expected 1"
    }
    return [lindex $summaries 0]
}

set images {}
foreach {top sources} $benches {
    lappend images $top [compile $top $sources]
}

set failures 0
set unknown 0
foreach {top image} $images {
    lassign [run $top $image] bench_failures bench_unknown
    incr failures $bench_failures
    incr unknown $bench_unknown
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
