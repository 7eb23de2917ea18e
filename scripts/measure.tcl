# Sampler measurements

namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read whitespace-separated numeric columns, returned as a list of rows
proc measure::read_columns {path ncols} {
    variable number_pattern
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $ncols} {
            error "$path line $line_number: [llength $fields] fields, expected $ncols"
        }
        set row {}
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "$path line $line_number: field [expr {[llength $row] + 1}] is not a number: $field"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }
    return $rows
}

# Read a whole text file
proc measure::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Interpolate linearly at each requested instant
proc measure::interp {times values at_times} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "interp: need at least two times and one value per time"
    }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $times $k] <= [lindex $times [expr {$k - 1}]]} {
            error "interp: times do not increase at index $k"
        }
    }
    set first [lindex $times 0]
    set last [lindex $times end]

    set result {}
    foreach t $at_times {
        if {$t < $first || $t > $last} {
            error "interp: instant $t is outside the record $first to $last"
        }
        # Bisect for the interval that holds t
        set low 0
        set high [expr {$count - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $times $middle] <= $t} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set t0 [lindex $times $low]
        set t1 [lindex $times $high]
        set v0 [lindex $values $low]
        set v1 [lindex $values $high]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Find the interpolated times where values cross level in one direction
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "crossings: direction must be rise or fall, got $direction"
    }
    if {[llength $times] != [llength $values]} {
        error "crossings: [llength $times] times against [llength $values] values"
    }
    set result {}
    for {set k 1} {$k < [llength $times]} {incr k} {
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            lappend result [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $result
}

# Solve a small dense system by Gaussian elimination with partial pivoting
proc measure::solve {matrix vector} {
    set n [llength $vector]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-12} {
            error "solve: singular system, the record cannot separate the fitted terms"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $col]
            lset vector $col [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $col]}]
        }
    }
    set solution [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Fit offset, slope and an optional sine by least squares
# Time is scaled to the record internally and the result is given in absolute
# time, so the offset is the fitted line's value at t = 0.
proc measure::fit_line_sine {times values freq} {
    set count [llength $times]
    set terms [expr {$freq > 0 ? 4 : 2}]
    if {$count != [llength $values]} {
        error "fit: [llength $times] times against [llength $values] values"
    }
    if {$count < $terms + 1} {
        error "fit: $count samples are too few for $terms terms"
    }
    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start}]
    if {$span <= 0} {
        error "fit: the record has no length"
    }
    set omega [expr {2 * acos(-1) * $freq}]

    # Accumulate the normal equations
    set matrix [lrepeat $terms [lrepeat $terms 0.0]]
    set vector [lrepeat $terms 0.0]
    foreach t $times v $values {
        set u [expr {($t - $start) / $span}]
        set basis [list 1.0 $u]
        if {$terms == 4} {
            lappend basis [expr {sin($omega * $t)}] [expr {cos($omega * $t)}]
        }
        for {set i 0} {$i < $terms} {incr i} {
            set bi [lindex $basis $i]
            lset vector $i [expr {[lindex $vector $i] + $bi * $v}]
            for {set j 0} {$j < $terms} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $bi * [lindex $basis $j]}]
            }
        }
    }
    set c [solve $matrix $vector]

    # Convert the scaled line to absolute time
    set slope [expr {[lindex $c 1] / $span}]
    set offset [expr {[lindex $c 0] - $slope * $start}]
    set a [expr {$terms == 4 ? [lindex $c 2] : 0.0}]
    set b [expr {$terms == 4 ? [lindex $c 3] : 0.0}]

    set sum 0.0
    foreach t $times v $values {
        set model [expr {$offset + $slope * $t + $a * sin($omega * $t) + $b * cos($omega * $t)}]
        set sum [expr {$sum + ($v - $model) ** 2}]
    }
    return [dict create offset $offset slope $slope a $a b $b \
        rms_residual [expr {sqrt($sum / $count)}]]
}

# Fit offset + slope*t + amplitude*sin(2 pi freq t + phase)
proc measure::sine_fit {times values freq} {
    if {$freq <= 0} {
        error "sine_fit: frequency must be positive, got $freq"
    }
    set fit [fit_line_sine $times $values $freq]
    set a [dict get $fit a]
    set b [dict get $fit b]
    return [dict create \
        amplitude [expr {hypot($a, $b)}] \
        phase [expr {atan2($b, $a)}] \
        offset [dict get $fit offset] \
        slope [dict get $fit slope] \
        rms_residual [dict get $fit rms_residual]]
}

# Subtract the quiet record and remove the residual offset and slope
# The returned slope is the fitted slope times the record length, in volts over
# the record, and is what limit bounds. Give freq for a sine record: the sine is
# then fitted with the line but kept, because a line fitted alone to part of a
# period takes up a slope of the order of the amplitude.
proc measure::detrend {times signal quiet limit {freq 0}} {
    if {[llength $signal] != [llength $times] || [llength $quiet] != [llength $times]} {
        error "detrend: signal, quiet record and times differ in length"
    }
    set difference {}
    foreach s $signal q $quiet {
        lappend difference [expr {$s - $q}]
    }
    set fit [fit_line_sine $times $difference $freq]
    set offset [dict get $fit offset]
    set slope [dict get $fit slope]
    set drift [expr {$slope * ([lindex $times end] - [lindex $times 0])}]
    if {abs($drift) > $limit} {
        error [format "detrend: residual slope %.4g V over the record exceeds %.4g V" $drift $limit]
    }

    set samples {}
    foreach t $times d $difference {
        lappend samples [expr {$d - $offset - $slope * $t}]
    }
    return [list $samples $drift]
}

# Read a step record of time, strobe, tester source and held output
proc measure::read_step_record {path} {
    set times {}
    set strobe {}
    set source {}
    set held {}
    foreach row [read_columns $path 4] {
        lassign $row t s v h
        lappend times $t
        lappend strobe $s
        lappend source $v
        lappend held $h
    }
    return [list $times $strobe $source $held]
}

# Sample the output just before each strobe rises again
proc measure::held_before_rises {times strobe held} {
    set level [expr {[worst $strobe max] / 2.0}]
    set falls [crossings $times $strobe $level fall]
    set rises [crossings $times $strobe $level rise]
    set at {}
    foreach fall $falls {
        foreach rise $rises {
            if {$rise > $fall} {
                lappend at [expr {$rise - 0.3e-9}]
                break
            }
        }
    }
    set falls [lrange $falls 0 [expr {[llength $at] - 1}]]
    return [list $falls [interp $times $held $at]]
}

# Place a step record against its quiet record on the equivalent-time axis
# Each sample sits at its strobe fall less the tester edge within 5 ns, and
# the quiet record's sample at the same strobe is subtracted. The first two
# strobes come before the first tester pulse has a period behind it, so they
# are skipped. Edge crossings carry femtoseconds of interpolation error, which
# the uniform step check of the bandwidth measurement would refuse, so the
# times are snapped to their uniform grid.
proc measure::equivalent_step {quiet_path step_path} {
    lassign [read_step_record $quiet_path] times strobe source held
    lassign [held_before_rises $times $strobe $held] quiet_falls quiet_values
    lassign [read_step_record $step_path] times strobe source held
    lassign [held_before_rises $times $strobe $held] falls values
    foreach fall $falls quiet_fall $quiet_falls {
        if {$fall eq {} || $quiet_fall eq {} || abs($fall - $quiet_fall) > 1e-12} {
            error "strobes differ between the quiet and step records"
        }
    }

    # Place each sample against the nearest tester edge
    set low [worst $source min]
    set high [worst $source max]
    set edges [crossings $times $source [expr {($low + $high) / 2.0}] rise]
    set equivalent {}
    set response {}
    foreach fall [lrange $falls 2 end] value [lrange $values 2 end] quiet [lrange $quiet_values 2 end] {
        set edge {}
        foreach candidate $edges {
            if {abs($fall - $candidate) < 5e-9} {
                set edge $candidate
            }
        }
        if {$edge eq {}} {
            continue
        }
        lappend equivalent [expr {$fall - $edge}]
        lappend response [expr {$value - $quiet}]
    }

    # Snap the equivalent times to their uniform grid
    set count [llength $response]
    if {$count < 2} {
        error "equivalent_step: $count samples on the equivalent-time axis"
    }
    set span [expr {[lindex $equivalent end] - [lindex $equivalent 0]}]
    set spacing [expr {$span / ($count - 1)}]
    set uniform {}
    for {set k 0} {$k < $count} {incr k} {
        set ideal [expr {[lindex $equivalent 0] + $k * $spacing}]
        if {abs([lindex $equivalent $k] - $ideal) > 0.05 * $spacing} {
            error "equivalent_step: sample $k lies off the equivalent-time grid"
        }
        lappend uniform $ideal
    }
    return [list $uniform $response]
}

# Find the -3 dB bandwidth of an equivalent-time step response
# A falling step gives the same bandwidth as a rising one, because the response
# is normalized to its own DC value.
proc measure::step_bandwidth {times values} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "step_bandwidth: [llength $times] times against [llength $values] values"
    }
    if {$count < 16} {
        error "step_bandwidth: $count samples are too few"
    }

    # Check the time step
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "step_bandwidth: times do not increase"
    }
    for {set k 1} {$k < $count} {incr k} {
        set gap [expr {[lindex $times $k] - [lindex $times [expr {$k - 1}]]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            error "step_bandwidth: non-uniform time step at index $k"
        }
    }

    # Check that the record holds one step
    set height [expr {[lindex $values end] - [lindex $values 0]}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low <= 0 || abs($height) < 0.5 * ($high - $low)} {
        error "step_bandwidth: the record holds no step"
    }

    # Differentiate to the impulse response
    set impulse {}
    for {set k 1} {$k < $count} {incr k} {
        lappend impulse [expr {([lindex $values $k] - [lindex $values [expr {$k - 1}]]) / $height}]
    }

    # Scan up to Nyquist, then bisect the first crossing
    set target [expr {1 / sqrt(2)}]
    set nyquist [expr {0.5 / $step}]
    set resolution [expr {0.25 / ($count * $step)}]
    set below 0.0
    set above ""
    for {set f $resolution} {$f <= $nyquist} {set f [expr {$f + $resolution}]} {
        if {[response $impulse $step $f] < $target} {
            set above $f
            break
        }
        set below $f
    }
    if {$above eq ""} {
        error "step_bandwidth: no -3 dB crossing below Nyquist"
    }
    return [bisect_below [list response $impulse $step] $below $above $target 40]
}

# Bisect the frequency where a magnitude falls below a target
# The magnitude is a command prefix called with the frequency, and the
# crossing must lie between below and above.
proc measure::bisect_below {magnitude below above target iterations} {
    for {set i 0} {$i < $iterations} {incr i} {
        set middle [expr {0.5 * ($below + $above)}]
        if {[{*}$magnitude $middle] < $target} {
            set above $middle
        } else {
            set below $middle
        }
    }
    return [expr {0.5 * ($below + $above)}]
}

# Find the step's peak over its value a given time later
# The step is measured from the record's first value, so a falling step gives
# the same ratio as a rising one.
proc measure::step_overshoot {times values later} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "step_overshoot: [llength $times] times against [llength $values] values"
    }
    set start [lindex $values 0]
    set height [expr {[lindex $values end] - $start}]
    if {$height == 0} {
        error "step_overshoot: the record holds no step"
    }

    # Find the peak among the samples that have the given time after them
    set last [expr {[lindex $times end] - $later}]
    set peak -1e300
    set at {}
    foreach t $times v $values {
        if {$t > $last} {
            break
        }
        set level [expr {($v - $start) / $height}]
        if {$level > $peak} {
            set peak $level
            set at $t
        }
    }
    if {$at eq {} || $peak < 0.5} {
        error "step_overshoot: the step rises less than [format %.3g $later] s before the record ends"
    }

    # Read the step a given time after the peak
    set value [lindex [measure::interp $times $values [list [expr {$at + $later}]]] 0]
    return [expr {$peak * $height / ($value - $start)}]
}

# Evaluate the magnitude of a sampled impulse response at one frequency
proc measure::response {impulse step freq} {
    set re 0.0
    set im 0.0
    set angle [expr {2 * acos(-1) * $freq * $step}]
    set k 0
    foreach h $impulse {
        set re [expr {$re + $h * cos($angle * $k)}]
        set im [expr {$im - $h * sin($angle * $k)}]
        incr k
    }
    return [expr {hypot($re, $im)}]
}

# Pick the worst value, the largest by default
proc measure::worst {values {sense max}} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    if {$sense ni {min max}} {
        error "worst: sense must be min or max, got $sense"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "worst: not a number: $value"
        }
    }
    return [tcl::mathfunc::$sense {*}$values]
}

# Enter the run folder that signoff names
proc measure::enter_run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set, so the run folder is unknown"
    }
    cd $::env(SIGNOFF_DIR)
}

# Run one ngspice deck in a folder of its own and keep its log
# The deck runs in that folder, so files it writes land beside its log.
proc measure::run_deck {folder name text message} {
    set path [file join $folder $name]
    file mkdir $path
    set channel [open [file join $path $name.sp] w]
    puts $channel $text
    close $channel
    puts $message
    flush stdout
    set here [pwd]
    cd $path
    set failed [catch {exec ngspice -b $name.sp >& $name.log << {}} result]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: [string range $result 0 300]"
    }
    if {[regexp -line {^(error|Error).*$} [measure::read_text [file join $path $name.log]] line]} {
        error "$name: $line"
    }
    return $path
}

# Read the figures that a deck printed as name = value
proc measure::deck_figures {path name names} {
    set log [measure::read_text [file join $path $name.log]]
    set result {}
    foreach figure $names {
        if {![regexp -line "^$figure = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "$name printed no $figure"
        }
        dict set result $figure $value
    }
    return $result
}

# Width of an S-curve of decisions over an evenly spaced input ramp
# The trip point sits where the count of zeros below it ends. For Gaussian
# noise of sigma, a ramp of step delta leaves 2 sigma / (delta sqrt(2 pi))
# decisions on the wrong side of the trip point, which gives sigma.
proc measure::scurve {inputs decisions} {
    set count [llength $inputs]
    if {$count != [llength $decisions]} {
        error "scurve: [llength $decisions] decisions for $count inputs"
    }
    if {$count < 100} {
        error "scurve: $count decisions, at least 100 needed"
    }
    set pairs {}
    foreach input $inputs decision $decisions {
        if {![string is double -strict $input]} {
            error "scurve: not a number: $input"
        }
        if {$decision ni {0 1}} {
            error "scurve: decision is not 0 or 1: $decision"
        }
        lappend pairs [list $input $decision]
    }
    set pairs [lsort -real -index 0 $pairs]
    set low [lindex $pairs 0 0]
    set high [lindex $pairs end 0]
    set delta [expr {($high - $low) / ($count - 1)}]
    if {$delta <= 0} {
        error "scurve: the inputs do not span a ramp"
    }

    # Turn a falling curve into a rising one
    set ones [tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]]
    set lower_half [tcl::mathop::+ {*}[lmap pair [lrange $pairs 0 [expr {$count / 2 - 1}]] {lindex $pair 1}]]
    set rising [expr {2 * $lower_half < $ones}]
    if {!$rising} {
        set pairs [lmap pair $pairs {list [lindex $pair 0] [expr {1 - [lindex $pair 1]}]}]
        set ones [expr {$count - $ones}]
    }
    set zeros [expr {$count - $ones}]
    if {$zeros == 0 || $ones == 0} {
        error "scurve: every decision is the same"
    }

    # Count the decisions on the wrong side of the trip point
    set trip [expr {$low + ($zeros - 0.5) * $delta}]
    set wrong 0
    foreach pair $pairs {
        lassign $pair input decision
        if {($input > $trip && $decision == 0) || ($input < $trip && $decision == 1)} {
            incr wrong
        }
    }
    set sigma [expr {$wrong * $delta * sqrt(acos(-1) / 2)}]
    if {$wrong < 10} {
        error "scurve: $wrong decisions on the wrong side, too few to give a width"
    }
    if {$trip - 3 * $sigma < $low || $trip + 3 * $sigma > $high} {
        error "scurve: the ramp does not reach three widths either side of the trip point"
    }
    return [dict create trip $trip sigma $sigma wrong $wrong rising $rising]
}

# Half the span from 84 % to 16 % of a count traced against its input
# For Gaussian noise this is sigma. The count may rise or fall with the
# input, and each pair is an input and its count out of total.
proc measure::count_width {curve total} {
    if {[llength $curve] < 5} {
        error "count_width: [llength $curve] points, at least 5 needed"
    }
    foreach pair $curve {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is integer -strict [lindex $pair 1]]} {
            error "count_width: unreadable point: $pair"
        }
    }
    set curve [lsort -real -index 0 $curve]
    if {[lindex $curve 0 1] > [lindex $curve end 1]} {
        set curve [lmap pair $curve {list [lindex $pair 0] [expr {$total - [lindex $pair 1]}]}]
    }
    set crossings {}
    foreach fraction {0.16 0.84} {
        set level [expr {$fraction * $total}]
        set found {}
        foreach previous [lrange $curve 0 end-1] next [lrange $curve 1 end] {
            lassign $previous x0 n0
            lassign $next x1 n1
            if {$n0 < $level && $n1 >= $level} {
                set found [expr {$x0 + ($x1 - $x0) * ($level - $n0) / double($n1 - $n0)}]
                break
            }
        }
        if {$found eq {}} {
            error "count_width: the count does not cross [format %.0f $level] of $total"
        }
        lappend crossings $found
    }
    lassign $crossings lower upper
    return [expr {($upper - $lower) / 2}]
}
