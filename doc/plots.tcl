# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
cd $root

set corners {tt ss_hot ss_cold ff_hot}
set folder [file join $root build plots]
file mkdir $folder

# Take the run folders from the command line, or else the project's own
# A whole sign-off run comes first, then the model runs of the long records,
# then single bench runs of signoff sim.
if {$argc > 0} {
    set runs $argv
} else {
    set runs [list build/signoff/jelly_strobe \
        {*}[lsort [glob -nocomplain -type d build/model_records/*]] \
        {*}[lsort [glob -nocomplain -type d build/signoff/jelly_strobe.sim.*]]]
}

proc stop {message} {
    flush stdout
    puts stderr "plots: $message"
    exit 1
}

# Find the folder of one bench at one corner
proc bench_folder {bench corner} {
    foreach run $::runs {
        set path [file join $run spec $bench $corner]
        if {[file isdirectory $path]} {
            puts "plots: $bench at $corner from $path"
            return $path
        }
    }
    stop "no run of the $bench bench at $corner in [join $::runs {, }];\
        run 'signoff sim signoff/jelly_strobe.toml $bench --corner $corner' first"
}

proc read_text {path} {
    if {![file exists $path]} {
        stop "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Name the view of a run from the cells that signoff gave it
proc view {path} {
    set text [read_text [file join $path cells.spice]]
    if {[regexp -line {^\* \S+, extracted by} $text]} {
        return "extracted core"
    }
    return "schematic"
}

proc views {paths} {
    set names {}
    foreach path $paths {
        set name [view $path]
        if {$name ni $names} {
            lappend names $name
        }
    }
    return [join $names " and "]
}

# Read one figure that a log printed as name = value
proc logged {path name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" [read_text $path] -> value]
            || ![string is double -strict $value]} {
        stop "$path printed no $name"
    }
    return $value
}

proc columns {path count} {
    if {[catch {measure::read_columns $path $count} rows]} {
        stop $rows
    }
    return $rows
}

proc write_data {name rows} {
    set channel [open [file join $::folder $name] w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Place one step record on the equivalent-time axis, as the bandwidth bench does
proc step_samples {path} {
    if {[catch {measure::equivalent_step [file join $path quiet.dat] [file join $path step.dat]} result]} {
        stop "$path: $result"
    }
    set count [llength [lindex $result 0]]
    if {$count < 16} {
        stop "$path: only $count samples on the equivalent-time axis"
    }
    return $result
}

# Normalise a step from its first sample to its last
proc normalised {values} {
    set first [lindex $values 0]
    set height [expr {[lindex $values end] - $first}]
    if {$height == 0} {
        stop "a step record holds no step"
    }
    set result {}
    foreach value $values {
        lappend result [expr {($value - $first) / $height}]
    }
    return $result
}

# Write the gnuplot commands and draw one PNG
proc draw {name script} {
    set commands [file join $::folder $name.gp]
    set png [file join $::root doc $name.png]
    set channel [open $commands w]
    puts $channel "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced"
    puts $channel "set output '$png'"
    puts $channel "cd '$::folder'"
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $commands 2>@1} message]} {
        stop "gnuplot failed on $name: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        stop "gnuplot wrote no $png"
    }
    puts "plots: wrote doc/$name.png ([expr {[file size $png] / 1024}] kB)"
}

set colours {tt #1f77b4 ss_hot #d62728 ss_cold #2ca02c ff_hot #ff7f0e}

# Collect the model bench's folders
set model_paths {}
foreach corner $corners {
    lappend model_paths [bench_folder model $corner]
}
set model_view [views $model_paths]

# Build the steps and their transfers at each corner
puts "plots: reading the step records"
set step_lines {}
set transfer_lines {}
set frequencies {}
for {set k 0} {$k <= 200} {incr k} {
    lappend frequencies [expr {1e8 * 10 ** ($k / 100.0)}]
}
foreach corner $corners path $model_paths {
    set colour [dict get $colours $corner]
    foreach kind {transistors model} record {step model_step} dash {1 2} {
        lassign [step_samples [file join $path $record]] grid response
        set level [normalised $response]
        set rows {}
        foreach t $grid value $level {
            lappend rows [list [expr {$t * 1e12}] $value]
        }
        write_data step_${corner}_$kind.dat $rows

        # Differentiate the step and evaluate its transfer
        set spacing [expr {[lindex $grid 1] - [lindex $grid 0]}]
        set impulse {}
        for {set i 1} {$i < [llength $level]} {incr i} {
            lappend impulse [expr {[lindex $level $i] - [lindex $level [expr {$i - 1}]]}]
        }
        set rows {}
        foreach f $frequencies {
            set magnitude [measure::response $impulse $spacing $f]
            lappend rows [list [expr {$f / 1e9}] [expr {20 * log10($magnitude)}]]
        }
        write_data transfer_${corner}_$kind.dat $rows
        if {[catch {measure::step_bandwidth $grid $response} f3db]} {
            stop "$path/$record: $f3db"
        }
        set label [format "%s %s, %.2f GHz" $corner $kind [expr {$f3db / 1e9}]]
        puts "plots: $label"

        lappend step_lines "'step_${corner}_$kind.dat' using 1:2 with lines lw 1.5 dt $dash lc rgb '$colour' title '$corner $kind'"
        lappend transfer_lines "'transfer_${corner}_$kind.dat' using 1:2 with lines lw 1.5 dt $dash lc rgb '$colour' title '$label'"
    }
}

# Draw the step
draw step "
set title \"Equivalent-time step through the tester attenuator\\nmodel bench at [join $corners {, }]: transistors on the $model_view (solid), model (dashed)\"
set xlabel 'Equivalent time, strobe fall less tester edge (ps)'
set ylabel 'Normalised HOLD_OUT step'
set grid
set key bottom right
set yrange \[-0.1:1.15\]
plot [join $step_lines ", \\\n    "]
"

# Draw the transfer
draw transfer "
set title \"Transfer from the derivative of the equivalent-time step\\nmodel bench at [join $corners {, }]: transistors on the $model_view (solid), model (dashed)\"
set xlabel 'Frequency (GHz)'
set ylabel 'Magnitude (dB)'
set logscale x
set xrange \[0.1:10\]
set yrange \[-12:2\]
set grid xtics mxtics ytics
set key bottom left
plot -3 with lines lc rgb '#777777' dt 3 title '-3 dB', \\
    [join $transfer_lines ", \\\n    "]
"

# Take R_on and the slice from A to B at each corner
puts "plots: reading the switch sweeps"
set ron_lines {}
foreach corner $corners path $model_paths {
    set colour [dict get $colours $corner]
    set log [file join $path blocks blocks.log]
    set va [logged $log va_v]
    set vb [logged $log vb_v]
    set volts {}
    set ohms {}
    set rows {}
    set slice {}
    foreach row [columns [file join $path blocks ron.dat] 2] {
        lassign $row gate ohm
        lappend volts $gate
        lappend ohms $ohm
        if {$gate >= 0.8} {
            lappend rows $row
        }
        if {$gate >= $va && $gate <= $vb} {
            lappend slice $row
        }
    }
    set ends {}
    foreach gate [list $va $vb] ohm [measure::interp $volts $ohms [list $va $vb]] {
        lappend ends [list $gate $ohm]
    }
    write_data ron_$corner.dat $rows
    write_data slice_$corner.dat $slice
    write_data ends_$corner.dat $ends
    set label [format "%s, A %.3f V, B %.3f V" $corner $va $vb]
    puts "plots: R_on $label"
    lappend ron_lines "'ron_$corner.dat' using 1:2 with lines lw 1 lc rgb '$colour' notitle"
    lappend ron_lines "'slice_$corner.dat' using 1:2 with lines lw 4 lc rgb '$colour' title '$label'"
    lappend ron_lines "'ends_$corner.dat' using 1:2 with points pt 7 ps 0.8 lc rgb '$colour' notitle"
}

draw ron "
set title \"Sampling switch R_on against gate voltage\\nmodel bench at [join $corners {, }], $model_view\"
set xlabel 'Gate voltage (V)'
set ylabel 'R_on (ohm)'
set logscale y
set ytics ('10' 10, '100' 100, '1k' 1e3, '10k' 1e4, '100k' 1e5, '1M' 1e6)
set xrange \[0.8:2.0\]
set yrange \[10:1e6\]
set grid
set key top right
set label 'thick: slice from A (V_th) to B (twice the full-drive R_on)' at graph 0.02, graph 0.04
plot [join $ron_lines ", \\\n    "]
"

# Reconstruct the 250 MHz sine at tt
puts "plots: reading the reconstruct records"
set frequency 250e6
set path [bench_folder reconstruct tt]
set reconstruct_view [view $path]
foreach record {quiet sine_fast} {
    set times {}
    set strobe {}
    set held {}
    foreach row [columns [file join $path $record.dat] 3] {
        lassign $row t s h
        lappend times $t
        lappend strobe $s
        lappend held $h
    }

    # Read each sample 0.3 ns ahead of the next strobe rise, from the second rise on
    set level [expr {[measure::worst $strobe max] / 2.0}]
    set instants {}
    foreach rise [lrange [measure::crossings $times $strobe $level rise] 1 end] {
        lappend instants [expr {$rise - 0.3e-9}]
    }
    set at($record) $instants
    set samples($record) [measure::interp $times $held $instants]
}
set instants $at(quiet)
foreach mine $at(sine_fast) theirs $instants {
    if {$mine eq {} || $theirs eq {} || abs($mine - $theirs) > 1e-12} {
        stop "$path: the strobes of sine_fast.dat differ from the quiet record"
    }
}
set count [llength $instants]
if {$count < 50} {
    stop "$path: only $count strobes in the reconstruct records"
}
set period [expr {([lindex $instants end] - [lindex $instants 0]) / ($count - 1)}]
set alias [expr {abs($frequency - round($frequency * $period) / $period)}]
if {[catch {measure::detrend $instants $samples(sine_fast) $samples(quiet) 1.0 $alias} result]} {
    stop "$path: $result"
}
lassign $result difference drift
set fit [measure::sine_fit $instants $difference $alias]
set amplitude [dict get $fit amplitude]
set phase [dict get $fit phase]
set offset [dict get $fit offset]
set slope [dict get $fit slope]
set start [lindex $instants 0]
set scale [expr {$alias / $frequency}]
puts [format "plots: reconstruct at tt, %d samples, amplitude %.4f mV, drift %.4f mV" \
    $count [expr {$amplitude * 1e3}] [expr {$drift * 1e3}]]

# Put the samples and the fitted sine on the equivalent-time axis
set rows {}
foreach t $instants value $difference {
    lappend rows [list [expr {($t - $start) * $scale * 1e9}] [expr {$value * 1e3}]]
}
write_data reconstruct_samples.dat $rows
set span [expr {([lindex $instants end] - $start) * $scale}]
set rows {}
for {set k 0} {$k <= 400} {incr k} {
    set equivalent [expr {$span * $k / 400.0}]
    set real_time [expr {$start + $equivalent / $scale}]
    set value [expr {$offset + $slope * $real_time
        + $amplitude * sin(2 * acos(-1) * $alias * $real_time + $phase)}]
    lappend rows [list [expr {$equivalent * 1e9}] [expr {$value * 1e3}]]
}
write_data reconstruct_fit.dat $rows

draw reconstruct "
set title \"Reconstructed 250 MHz rail sine\\nreconstruct bench at tt, $reconstruct_view\"
set xlabel 'Equivalent time (ns)'
set ylabel 'HOLD_OUT less the quiet record (mV)'
set grid
set offsets 0, 0, graph 0.05, graph 0.3
set key bottom right
plot 'reconstruct_fit.dat' using 1:2 with lines lw 1.5 lc rgb '#1f77b4' title '[format "fitted 250 MHz sine, amplitude %.3f mV" [expr {$amplitude * 1e3}]]', \\
    'reconstruct_samples.dat' using 1:2 with points pt 7 ps 0.5 lc rgb '#d62728' title '[format "held samples, %d strobes" $count]'
"

puts "plots: done"
