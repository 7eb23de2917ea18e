# Long records of the sampler model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
cd $root

if {$argc != 1 || [lindex $argv 0] ni {calibration droop}} {
    puts stderr "model_records: usage: tclsh scripts/model_records.tcl calibration|droop"
    exit 2
}
set record [lindex $argv 0]
set corners {tt ss_hot ss_cold ff_hot}
set document doc/model_records.rst
set folder [file join build model_records $record]
set started [clock milliseconds]
file mkdir $folder

# Compare mode and hold timing of the testbenches
set calibration_low 0.28
set calibration_high 0.42
set calibration_step 0.01
set calibration_resolution 50e-6
set curve_span 3e-3
set curve_step 0.25e-3
set clock_after_fall 1e-9
set half_count 128
set droop_limit 2e-3
set droop_spans {40e-9 1e-6 10e-6}

# Read the model's parameters and their defaults from its source
# STEP stays at the model's default, the step of the model bench.
proc model_defaults {} {
    set channel [open rtl/js_sampler_model.sv r]
    set text [read $channel]
    close $channel
    set defaults [dict create]
    foreach {- name value} [regexp -all -inline {parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        if {$name ne "STEP"} {
            dict set defaults $name $value
        }
    }
    foreach name {ISLAND_LEVEL PEDESTAL DROOP_RATE APERTURE_DELAY TAU2 OFFSET} {
        if {![dict exists $defaults $name]} {
            error "rtl/js_sampler_model.sv has no parameter $name"
        }
    }
    return $defaults
}
set defaults [model_defaults]
set names [dict keys $defaults]

proc say {message} {
    puts "model_records: $message"
    flush stdout
}

# Check that a model run is newer than the model, its bench and the netlists
# The sign-off configuration is left out, because most of its edits touch
# other benches.
proc fresh {path} {
    if {![file exists $path]} {
        return 0
    }
    set inputs [list rtl/js_sampler_model.sv tb/js_model_step_tb.sv scripts/model.tcl \
        scripts/aperture.tcl scripts/bandwidth.tcl scripts/measure.tcl]
    foreach pattern {spice/*.spice build/netlist/*.spice build/layout/*.mag} {
        lappend inputs {*}[glob -nocomplain $pattern]
    }
    set made [file mtime $path]
    foreach input $inputs {
        if {[file exists $input] && [file mtime $input] > $made} {
            say "$path is older than $input"
            return 0
        }
    }
    return 1
}

# Run a command, relay its output and return its last lines on failure
proc relay {command prefix} {
    set channel [open |[list {*}$command 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts "  $prefix$line"
        flush stdout
        lappend lines $line
    }
    if {[catch {close $channel} message]} {
        return [list 1 [join [lrange $lines end-3 end] " / "]]
    }
    return [list 0 $lines]
}

# Take the model's parameters from a model bench run at one corner
# A parameter that the run does not give keeps the model's default.
proc parameters {corner} {
    set run [file join build model_records $corner]
    set bench [file join $run spec model $corner]
    set path [file join $bench model_parameters.txt]
    if {![fresh $path]} {
        say "running the model bench at $corner into $run"
        set command [list signoff sim signoff/jelly_strobe.toml model --corner $corner --out $run -j 1]
        lassign [relay $command "$corner: "] failed output
        if {$failed} {
            error "the model bench failed at $corner: $output"
        }
        if {![file exists $path]} {
            error "the model bench at $corner wrote no model_parameters.txt"
        }
    } else {
        say "using the model bench run at $corner in $run"
    }
    set values $::defaults
    set given {}
    dict set values DECISION_NOISE [decision_noise $corner]
    lappend given DECISION_NOISE
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: unreadable line: $line"
        }
        lassign $line name value
        if {$name eq "VDD"} {
            dict set values supply $value
            continue
        }
        if {$name ni $::names} {
            error "$path: $name is not a parameter of js_sampler_model"
        }
        dict set values $name $value
        lappend given $name
    }
    if {![dict exists $values supply]} {
        error "$path: no VDD"
    }
    dict set values given $given
    dict set values view [view [file join $bench cells.spice]]
    return $values
}

# Read each corner's temperature from the locked limits
proc corner_temperatures {} {
    set text [measure::read_text signoff/jelly_strobe.limits.toml]
    set temperatures {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        if {[regexp {name\s*=\s*"(\w+)"} $block -> name] && [regexp {\ntemp\s*=\s*(-?[0-9.]+)} $block -> temp]} {
            dict set temperatures $name $temp
        }
    }
    return $temperatures
}

# Take the decision noise at the hold node from a decision_noise bench run
# The bench runs at the corner's own temperature, not at the 100 C of the
# noise rows, so the model's curve has the corner's width.
proc decision_noise {corner} {
    set temperatures [corner_temperatures]
    if {![dict exists $temperatures $corner]} {
        error "the locked limits give no temperature for $corner"
    }
    set temp [dict get $temperatures $corner]
    set run [file join build model_records $corner-decision]
    set logs [glob -nocomplain [file join $run spec decision_noise * command.log]]
    set path [lindex $logs 0]
    if {[llength $logs] != 1 || ![fresh $path] || [file mtime $path] < [file mtime scripts/decision_noise.tcl]
            || [file mtime $path] < [file mtime benches/comparator_noise.sp]} {
        say "running the decision_noise bench at $corner, $temp C, into $run"
        set command [list signoff sim signoff/jelly_strobe.toml decision_noise --corner $corner \
            --at temp=$temp --out $run -j 1]
        lassign [relay $command "$corner: "] failed output
        if {$failed} {
            error "the decision_noise bench failed at $corner: $output"
        }
        set logs [glob -nocomplain [file join $run spec decision_noise * command.log]]
        if {[llength $logs] != 1} {
            error "the decision_noise bench at $corner left [llength $logs] command logs in $run"
        }
        set path [lindex $logs 0]
    } else {
        say "using the decision_noise bench run at $corner in $run"
    }
    if {![regexp -line {^decision_noise_hold_mv = (\S+)$} [measure::read_text $path] -> value]
            || ![string is double -strict $value] || $value <= 0} {
        error "$path: no decision_noise_hold_mv"
    }
    return [expr {$value * 1e-3}]
}

# Name the view of a run from the cells that signoff gave it
proc view {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {[regexp -line {^\* \S+, extracted by} [measure::read_text $path]]} {
        return "extracted core"
    }
    return "schematic"
}

# Compile a testbench with one corner's parameters
proc compile {corner values} {
    set top js_model_${::record}_tb
    set path [file join $::folder $corner]
    file mkdir $path
    set overrides {}
    foreach name [dict get $values given] {
        lappend overrides .$name\([dict get $values $name]\)
    }
    set flags [list -DMODEL_PARAMETERS=[join $overrides ,]]
    if {$::record eq "calibration"} {
        lappend flags -P$top.SWEEP_LOW=$::calibration_low -P$top.SWEEP_HIGH=$::calibration_high \
            -P$top.SWEEP_STEP=$::calibration_step -P$top.RESOLUTION=$::calibration_resolution \
            -P$top.CURVE_SPAN=$::curve_span -P$top.CURVE_STEP=$::curve_step
        set sources [list rtl/js_sampler_model.sv rtl/js_counter.sv tb/$top.sv]
    } else {
        set sources [list rtl/js_sampler_model.sv tb/$top.sv]
    }
    set image [file join $path $top.vvp]
    file delete -force $image
    set sources [lmap source $sources {file join $::root $source}]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$flags {*}$sources 2>@1} message]} {
        error "$top does not compile at $corner: $message"
    }
    if {$message ne {}} {
        puts $message
    }
    if {![file exists $image]} {
        error "iverilog wrote no image for $top at $corner"
    }
    return $image
}

# Read the figures of one calibration run
proc calibration_figures {corner lines values} {
    set points 0
    set held {}
    set trip {}
    set bracket {}
    set tracing 0
    set curve {}
    foreach line $lines {
        if {[regexp {^calibration: error, (.*)$} $line -> message]} {
            error $message
        } elseif {$line eq "calibration: curve"} {
            set tracing 1
        } elseif {[regexp {^calibration: vref_mv = (\S+) ones = (\d+) hold_mv = (\S+)$} $line -> vref ones level]} {
            incr points
            if {$tracing} {
                lappend curve [list $vref $ones]
            } else {
                set held $level
            }
        } elseif {[regexp {^calibration: trip_mv = (\S+)$} $line -> level]} {
            set trip $level
        } elseif {[regexp {^calibration: bracket_mv = (\S+)$} $line -> level]} {
            set bracket $level
        }
    }
    if {$trip eq {} || $held eq {} || $bracket eq {}} {
        error "the testbench printed no 50 % point"
    }
    dict with values {
        set predicted [expr {($ISLAND_LEVEL + $PEDESTAL - $OFFSET) * 1e3}]
        set droop [expr {$DROOP_RATE * ($::clock_after_fall - $APERTURE_DELAY - $TAU2) * 1e3}]
    }
    set difference [expr {$trip - $predicted}]
    set status [expr {abs($difference) <= 2 * $bracket ? "agrees" : "differs"}]
    set width [measure::count_width $curve 256]
    return [dict create points $points trip $trip held $held predicted $predicted \
        droop $droop difference $difference status $status width $width \
        noise [expr {[dict get $values DECISION_NOISE] * 1e3}]]
}

# Read the figures of one droop record
proc droop_figures {corner lines values} {
    set fall {}
    foreach line $lines {
        regexp {^droop: last strobe fall at (\d+) ps$} $line -> fall
    }
    if {$fall eq {}} {
        error "the testbench printed no strobe fall"
    }
    set path [file join $::folder $corner droop.dat]
    set times {}
    set held {}
    set output {}
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[llength $line] != 4} {
            error "$path: unreadable line: $line"
        }
        lassign $line t strobe hold hold_out
        lappend times [expr {round($t * 1e12)}]
        lappend held $hold
        lappend output $hold_out
    }

    # Measure from 1 ns after the fall, as the droop bench does
    set reference [expr {$fall + 1000}]
    set first [lsearch -exact -integer $times $reference]
    if {$first < 0} {
        error "$path: no row at [expr {$reference / 1000.0}] ns"
    }
    set result [dict create start [expr {[lindex $output $first] * 1e3}]]
    foreach span $::droop_spans {
        set row [lsearch -exact -integer $times [expr {$reference + round($span * 1e12)}]]
        if {$row < 0} {
            error "$path: the record ends before [format %g [expr {$span * 1e9}]] ns of hold"
        }
        dict set result hold_$span [expr {([lindex $held $row] - [lindex $held $first]) * 1e3}]
        dict set result out_$span [expr {([lindex $output $row] - [lindex $output $first]) * 1e3}]
    }
    set peak [tcl::mathfunc::max {*}[lmap level [lrange $output $first end] {expr {abs($level)}}]]
    dict set result peak $peak
    set forty [dict get $result hold_[lindex $::droop_spans 0]]
    if {abs($forty) > $::droop_limit * 1e3} {
        dict set result status "exceeds"
    } else {
        dict set result status "within"
    }
    return $result
}

# Take the parameters at every corner, one model run after another
set results {}
set runs {}
foreach corner $corners {
    if {[catch {parameters $corner} values]} {
        say "$corner: $values"
        dict set results $corner [dict create failure $values]
    } else {
        dict set runs $corner $values
    }
}

# Run the testbenches two at a time
set ready [dict keys $runs]
for {set k 0} {$k < [llength $ready]} {incr k 2} {
    set pipes {}
    foreach corner [lrange $ready $k [expr {$k + 1}]] {
        set values [dict get $runs $corner]
        if {[catch {compile $corner $values} image]} {
            say "$corner: $image"
            dict set results $corner [dict create failure $image]
            continue
        }
        say "running the $record record at $corner"
        set here [pwd]
        cd [file join $folder $corner]
        dict set pipes $corner [open |[list vvp -n [file tail $image] -none 2>@1] r]
        cd $here
    }
    dict for {corner channel} $pipes {
        set lines {}
        while {[gets $channel line] >= 0} {
            puts "  $corner: $line"
            flush stdout
            lappend lines $line
        }
        if {[catch {close $channel} message]} {
            dict set results $corner [dict create failure "vvp ended with an error: $message"]
            continue
        }
        set reader ${record}_figures
        if {[catch {$reader $corner $lines [dict get $runs $corner]} figures]} {
            say "$corner: $figures"
            dict set results $corner [dict create failure $figures]
        } else {
            dict set results $corner $figures
        }
    }
}
set minutes [expr {([clock milliseconds] - $started) / 60000.0}]

# Report the figures, and count failed runs and figures off their mark
set failures 0
foreach corner $corners {
    set figures [dict get $results $corner]
    if {[dict exists $figures failure]} {
        incr failures
        say "$corner: failed, [dict get $figures failure]"
        continue
    }
    if {[dict get $figures status] in {differs exceeds}} {
        incr failures
    }
    if {$record eq "calibration"} {
        dict with figures {
            say [format "%s: trip_mv = %.3f predicted_mv = %.3f difference_mv = %.3f droop_before_decision_mv = %.3f, %s" \
                $corner $trip $predicted $difference $droop $status]
            say [format "%s: curve width_mv = %.3f decision_noise_mv = %.3f" $corner $width $noise]
        }
    } else {
        set line "$corner:"
        foreach span $droop_spans {
            append line [format " hold_out_%s = %.3f mV" [format %g $span] [dict get $figures out_$span]]
        }
        say "$line, [dict get $figures status] the 2 mV limit over 40 ns"
    }
}

# Write one list-table
proc table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set mark "*"
        foreach cell $row {
            append text "   $mark - $cell\n"
            set mark " "
        }
    }
    return $text
}

# Write the model runs' parameters
proc parameter_table {} {
    set header [list Parameter]
    set rows {}
    foreach corner $::corners {
        if {[dict exists $::runs $corner]} {
            lappend header $corner
        }
    }
    foreach name $::names {
        set row [list $name]
        foreach corner [lrange $header 1 end] {
            set values [dict get $::runs $corner]
            set value [format %.6g [dict get $values $name]]
            if {$name ni [dict get $values given]} {
                append value " (default)"
            }
            lappend row $value
        }
        lappend rows $row
    }
    set views {}
    foreach corner [lrange $header 1 end] {
        lappend views [dict get $::runs $corner view]
    }
    set text "The model's parameters come from the model bench's runs in\
        build/model_records/CORNER ([join [lsort -unique $views] { and }]), made with\n\n"
    append text ".. code-block:: sh\n\n   signoff sim signoff/jelly_strobe.toml model --corner CORNER --out build/model_records/CORNER -j 1\n\n"
    append text [table $header $rows]
    return $text
}

proc failure_text {} {
    set text {}
    foreach corner $::corners {
        set figures [dict get $::results $corner]
        if {[dict exists $figures failure]} {
            append text "At $corner the record failed: [dict get $figures failure]\n\n"
        }
    }
    return $text
}

# Write the calibration section
proc calibration_section {} {
    set text "Offset calibration\n------------------\n\n"
    append text "The calibration is run as in test mode. TEST_SEL is high, VTEST is quiet at\
        0.9 V, and STROBE and CMP_CLK run at 100 MHz in compare mode (STROBE high\
        for 1 ns, CMP_CLK high from 2 ns to 6 ns of each period). js_counter counts\
        256 decisions at each VREF point. VREF is stepped up from\
        [format %.0f [expr {$::calibration_low * 1e3}]] mV by\
        [format %.0f [expr {$::calibration_step * 1e3}]] mV until the count falls below\
        $::half_count, and the last step is halved down to\
        [format %.2f [expr {$::calibration_resolution * 1e3}]] mV. The 50 % point is\
        interpolated in the last bracket. The count is then traced\
        [format %.1f [expr {$::curve_span * 1e3}]] mV either side of that point in\
        [format %.2f [expr {$::curve_step * 1e3}]] mV steps, and the curve width is\
        half the span from 84 % to 16 % of the count, which is sigma for Gaussian noise.\n\n"
    append text "The model draws a Gaussian decision noise of DECISION_NOISE rms at the hold\
        node, seeded, at each CMP_CLK rise. DECISION_NOISE is the decision path's total\
        noise at the hold node from the ``decision_noise`` bench at the same corner\
        (the compare readout estimate and the held sample, with the comparator's own\
        noise from its S-curve), in build/model_records/CORNER-decision. The curve width\
        should come out near it, within the binomial scatter of 256 strobes a point.\n\n"
    append text "The model decides on hold > VREF + OFFSET, so its parameters predict the\
        50 % point at ISLAND_LEVEL + PEDESTAL - OFFSET. The held level keeps moving at\
        DROOP_RATE from the end of the aperture to the CMP_CLK rise, and that change is\
        listed beside the difference. A corner agrees when the 50 % point lies within\
        two final brackets of the prediction.\n\n"
    set rows {}
    foreach corner $::corners {
        set figures [dict get $::results $corner]
        if {[dict exists $figures failure]} {
            lappend rows [list $corner - - - - - - failed]
            continue
        }
        dict with figures {
            lappend rows [list $corner [expr {$points * 256}] [format %.3f $trip] [format %.3f $predicted] \
                [format %.3f $difference] [format %.3f $droop] [format %.3f $held] $status \
                [format %.3f $noise] [format %.3f $width]]
        }
    }
    append text [table {Corner {Counted strobes} {50 % point (mV)} {Predicted (mV)} {Difference (mV)}
        {Droop before the decision (mV)} {Held level at the decision (mV)} Status
        {DECISION_NOISE (mV)} {Curve width (mV)}} $rows]
    append text \n[failure_text]
    append text [droop_rate_text]
    append text "The record was made with\n\n.. code-block:: sh\n\n   make model-calibration\n\n"
    append text "which runs ``tclsh scripts/model_records.tcl calibration`` and took\
        [format %.1f $::minutes] minutes on two cores.\n\n"
    append text [parameter_table]
    return $text
}

# Explain a DROOP_RATE that is the pedestal's recovery
# The model bench reads its later level at 9 ns, after STROBE has risen again,
# so such a rate equals minus PEDESTAL over 6 ns.
proc droop_rate_text {} {
    set matched {}
    dict for {corner values} $::runs {
        set recovery [expr {-[dict get $values PEDESTAL] / 6e-9}]
        set rate [dict get $values DROOP_RATE]
        if {$recovery != 0 && abs($rate - $recovery) < 0.01 * abs($recovery)} {
            lappend matched $corner
        }
    }
    if {$matched eq {}} {
        return {}
    }
    return "At [join $matched {, }] the model bench's DROOP_RATE equals -PEDESTAL / 6 ns\
        within 1 %. Its gate-fall deck reads the later hold level at 9 ns, after\
        STROBE has risen again at 5.2 ns, so the rate is the hold node's recovery from\
        the pedestal and not its leakage. The records follow that rate.\n\n"
}

# Write the droop section
proc droop_section {} {
    set text "Droop\n-----\n\n"
    append text "The rail path (TEST_SEL low, VRAIL quiet at 1.8 V) is strobed five times at\
        100 MHz, and STROBE then stays low for 10 us with CMP_CLK low. The changes\
        are read from 1 ns after the last STROBE fall, as in the droop bench, on the\
        hold node and on HOLD_OUT. The droop row of the specification allows 2 mV\
        on the hold node over 40 ns at ff_hot, and the last column compares every\
        corner with that limit.\n\n"
    set rows {}
    foreach corner $::corners {
        set figures [dict get $::results $corner]
        if {[dict exists $figures failure]} {
            lappend rows [list $corner - - - - - failed]
            continue
        }
        set row [list $corner [format %.3f [dict get $figures start]]]
        lappend row [format %.3f [dict get $figures hold_40e-9]]
        foreach span $::droop_spans {
            lappend row [format %.3f [dict get $figures out_$span]]
        }
        lappend row "[dict get $figures status] 2 mV"
        lappend rows $row
    }
    append text [table {Corner {HOLD_OUT at the start (mV)} {Hold node over 40 ns (mV)}
        {HOLD_OUT over 40 ns (mV)} {HOLD_OUT over 1 us (mV)} {HOLD_OUT over 10 us (mV)}
        {Against the limit}} $rows]
    append text \n[failure_text]
    append text "The model's hold moves at a constant DROOP_RATE while STROBE is low, so the\
        changes over 1 us and 10 us extrapolate in a straight line the rate that the model\
        bench measures over 40 ns from 2 ns after the gate falls, with a quiet input. No\
        transistor record of that length stands behind them. The droop bench also counts\
        the feedthrough of a moving rail through the open switch, so its figure is larger\
        than the model's.\n\n"
    set leaving {}
    foreach corner $::corners {
        set figures [dict get $::results $corner]
        if {![dict exists $figures failure] && [dict get $figures peak] > [dict get $::runs $corner supply]} {
            lappend leaving $corner
        }
    }
    if {$leaving ne {}} {
        append text "At [join $leaving {, }] HOLD_OUT leaves the supply range during the record,\
            because the model's hold follows DROOP_RATE without a bound.\n\n"
    }
    append text [droop_rate_text]
    append text "The record was made with\n\n.. code-block:: sh\n\n   make model-droop\n\n"
    append text "which runs ``tclsh scripts/model_records.tcl droop`` and took\
        [format %.1f $::minutes] minutes on two cores.\n\n"
    append text [parameter_table]
    return $text
}

# Replace this record's section of the document, keeping the other
set titles {calibration {Offset calibration} droop Droop}
set sections [dict create]
if {[file exists $document]} {
    set current {}
    set lines [split [measure::read_text $document] \n]
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        set under [lindex $lines [expr {$k + 1}]]
        if {$line in [dict values $titles] && [regexp {^-+$} $under]} {
            set current $line
            dict set sections $current {}
        }
        if {$current ne {}} {
            dict append sections $current $line\n
        }
    }
}
dict set sections [dict get $titles $record] [[set record]_section]

set text "Model long records\n==================\n\n"
append text "The real-number model of the sampling path (js_sampler_model) and the counter\
    (js_counter) run records here that are too long for CI. Each record takes the\
    model's parameters from a model bench run at the same corner. You run a record\
    with its make target, which rewrites its own section below. The figures are the\
    model's, not the transistors'.\n\n"
foreach key {calibration droop} {
    set title [dict get $titles $key]
    if {[dict exists $sections $title]} {
        append text [string trimright [dict get $sections $title]]\n\n
    } else {
        append text "$title\n[string repeat - [string length $title]]\n\nThis record has not been run. Run ``make model-$key``.\n\n"
    }
}
set channel [open $document w]
puts -nonewline $channel [string trimright $text]\n
close $channel
say "wrote $document, [format %.1f $minutes] minutes"

if {$failures > 0} {
    say "$failures of [llength $corners] corners failed or missed their mark"
    exit 1
}
