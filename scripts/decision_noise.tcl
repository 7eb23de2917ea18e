# Decision noise of the comparator path

source [file join [file dirname [info script]] measure.tcl]

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_SEED} {
    if {![info exists ::env($name)]} {
        error "decision_noise: $name is not set"
    }
}
set corner $::env(SIGNOFF_CORNER)
set folder $::env(SIGNOFF_DIR)
set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
set boltzmann 1.380649e-23

# Sample time of the noise sources and the gate step of the gm replicas
set sample_time 20e-12
set gate_step 1e-3

# Noise window after each clock rise, past the regeneration at every corner
set noise_window 1.5e-9

# Bias and frequency at which each device's channel noise is read
# Gate and drain sit at half the supply, where the input and latch devices
# conduct at every corner. 1 GHz lies above the flicker corner of every
# device here and inside the comparator's integration band.
set probe_bias [expr {$::env(SIGNOFF_VDD) / 2}]
set probe_frequency 1e9

proc say {message} {
    puts "decision_noise: $message"
    flush stdout
}

# Read the comparator's devices from the netlist that signoff gives
# Each device is a list of name, drain, gate, source, body, model and the
# rest of its line.
proc comparator_devices {path} {
    set text [string map [list "\n+" " "] [measure::read_text $path]]
    if {![regexp -nocase {\n\.subckt\s+js_comparator\s+([^\n]*)\n(.*?)\n\.ends} "\n$text" -> pins body]} {
        error "decision_noise: $path holds no js_comparator"
    }
    set devices {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^x\S+\s} $line] && [llength $line] >= 6} {
            lappend devices $line
        }
    }
    return [list [string tolower $pins] $devices]
}

# Keep the input pair and the two latch pairs
# The tail, the reset devices and the output stages are left out: the tail's
# noise is common to both sides, and the others act after the latch decides.
# An extraction gives each finger as a device of its own, with drain and
# source in either order. Fingers of one size between the same nets see the
# same bias, so one of them stands for all with its noise power times their
# count. Each of the six roles must be found.
proc noisy_devices {devices} {
    set groups {}
    set fingers {}
    set roles {}
    foreach device $devices {
        lassign [string tolower $device] name drain gate source body model
        set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
        if {$gate in {inp inn}} {
            dict set roles "input $gate" 1
        } elseif {$gate in {outm outp} && ($drain in {outm outp} || $source in {outm outp})} {
            dict set roles "latch $kind $gate" 1
        } else {
            continue
        }
        set sizes [lsearch -all -inline -regexp [string tolower [lrange $device 6 end]] {^(w|l)=}]
        set key [list $gate [lsort [list $drain $source]] $body $model [lsort $sizes]]
        if {![dict exists $groups $key]} {
            dict set groups $key $device
        }
        dict incr fingers $key
    }
    if {[dict size $roles] != 6} {
        error "decision_noise: found the roles [lsort [dict keys $roles]] in js_comparator, expected the input pair and two latch pairs"
    }
    return [lmap key [dict keys $groups] {list [dict get $groups $key] [dict get $fingers $key]}]
}

# Name a comparator net as the bench sees it
proc bench_net {net pins} {
    set net [string tolower $net]
    set index [lsearch -exact $pins $net]
    if {$index >= 0} {
        return [lindex {outs outr clk out vdda 0} $index]
    }
    return xcomparator.$net
}

lassign [comparator_devices $::env(SIGNOFF_NETLIST)] pins devices
if {$pins ne {inp inn clk out vdda vssa}} {
    error "decision_noise: js_comparator has pins $pins, expected inp inn clk out vdda vssa"
}
set noisy [noisy_devices $devices]
set map [list HEADER $::env(SIGNOFF_HEADER) NETLIST $::env(SIGNOFF_NETLIST) \$ROOT $root]

# Read each device's channel noise against its gm from .noise
# Each copy sits with gate and drain at the probe bias from its source, and
# its drain sees a noiseless 100 ohm. gamma is the drain noise density, the
# output noise over the drain impedance at the probe frequency, over 4 k T
# gm. gm comes from the operating point, because at 1 GHz the gate-drain
# capacitance adds to the AC gain of a weakly conducting device.
set probe "decision_noise: channel noise of the comparator's devices\n\n.include HEADER\n"
set analyses {}
set count 0
foreach group $noisy {
    lassign $group device fingers
    incr count
    set model [lindex $device 5]
    set sizes [lrange $device 6 end]
    set sign [expr {[string match -nocase *pfet* $model] ? -1 : 1}]
    append probe "\n* [lindex $device 0]\n"
    append probe "vgate$count gate$count 0 dc [expr {$sign * $::probe_bias}] ac 0\n"
    append probe "vdrain$count supply$count 0 [expr {$sign * $::probe_bias}]\n"
    append probe "rload$count supply$count drain$count 100 noisy=0\n"
    append probe "iprobe$count 0 drain$count dc 0 ac 0\n"
    append probe "xdevice$count drain$count gate$count 0 0 $model $sizes\n"
    append analyses [string map [list N $count MODEL [string tolower $model]] {
op
let gmN = @m.xdeviceN.mMODEL[gm]
alter @iprobeN[acmag] = 1
ac lin 1 FREQ FREQ
let impedanceN = abs(v(drainN))
alter @iprobeN[acmag] = 0
noise v(drainN) vgateN lin 2 FREQ FREQ2
setplot previous
let densityN = onoise_spectrum[0]^2
let gammaN = densityN / (4 * KT * impedanceN^2 * gmN)
echo "gammaN = $&gammaN"
}]
}
set declarations {}
for {set k 1} {$k <= $count} {incr k} {
    append declarations "let gm$k = 0\nlet impedance$k = 0\nlet density$k = 0\nlet gamma$k = 0\n"
}
set analyses [string map [list FREQ2 [expr {1.01 * $probe_frequency}] FREQ $probe_frequency \
    KT [expr {$boltzmann * $kelvin}]] $analyses]
append probe "\n.control\nset num_threads=1\n$declarations$analyses.endc\n.end\n"
set probe_path [measure::run_deck $folder probe [string map $map $probe] \
    "decision_noise: reading the devices' channel noise at $corner"]
set names {}
for {set k 1} {$k <= $count} {incr k} {
    lappend names gamma$k
}
set gammas [measure::deck_figures $probe_path probe $names]

# Read the clock of the decision deck
set decision_text [measure::read_text [file join $root benches comparator_noise.sp]]
if {![regexp -line {^\.param .*cycles=(\d+) period=(\d+)n} $decision_text -> cycles period_ns]
        || ![regexp -line {^vclk .* pulse\(0 \S+ ([0-9.]+)n } $decision_text -> first_ns]} {
    error "decision_noise: benches/comparator_noise.sp gives no cycles, period or first clock rise"
}

# Draw a seeded unit Gaussian sequence inside each noise window
# The sources are quiet in the reset phase, so the transient takes long
# steps there. A mismatch sample's seed is the run's own, and a nominal run,
# which signoff gives no seed, takes 0. The samples sit half a sample
# time off the clock's corners, which would otherwise fall a rounding error
# from a sample and stop the transient with its step too small.
set seed [expr {[string is integer -strict $::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 0}]
expr {srand($seed + 1)}
proc unit_noise {} {
    set points [expr {int(round($::noise_window / $::sample_time))}]
    set pairs {0 0}
    for {set k 0} {$k < $::cycles} {incr k} {
        set start [expr {($::first_ns + $k * $::period_ns) * 1e-9 + $::sample_time / 2}]
        lappend pairs [format %.6e [expr {$start - $::sample_time}]] 0
        for {set n 0} {$n <= $points} {incr n} {
            set value [expr {sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
            lappend pairs [format %.6e [expr {$start + $n * $::sample_time}]] [format %.4f $value]
        }
        lappend pairs [format %.6e [expr {$start + ($points + 1) * $::sample_time}]] 0
    }
    set text {}
    foreach {time value} $pairs {
        append text "+ $time $value\n"
    }
    return $text
}

# Type out the noise sources of the decision run
# Two copies of each device follow its terminal voltages, one with its gate
# raised by the gate step, and their current difference gives the device's
# gm at every instant. A unit Gaussian sampled every sample time drives a
# current of density 4 k T gamma gm across the device's channel.
# The square root of gm is taken smoothly, with a floor of 1 nS, and passes
# a 5 ps filter, because a square root of an absolute value stopped the
# transient at the first strobe edge with its step too small.
set sources "* noise sources of the comparator, typed out by scripts/decision_noise.tcl\n"
set count 0
foreach group $noisy {
    lassign $group device fingers
    incr count
    lassign $device name drain gate source body model
    set sizes [lrange $device 6 end]
    set nets [lmap net [list $drain $gate $source $body] {bench_net $net $pins}]
    lassign $nets d g s b
    set gamma [dict get $gammas gamma$count]
    if {!($gamma > 0.2 && $gamma < 5)} {
        error "decision_noise: gamma of $name is $gamma, outside 0.2 to 5"
    }
    set scale [expr {sqrt(4 * $boltzmann * $kelvin * $gamma * $fingers / (2 * $sample_time))}]
    append sources "\n* $name, gamma [format %.3f $gamma], fingers $fingers\n"
    append sources "ecopy${count}_d copy${count}_d 0 $d 0 1\n"
    append sources "ecopy${count}_g copy${count}_g 0 $g 0 1\n"
    append sources "ecopy${count}_s copy${count}_s 0 $s 0 1\n"
    append sources "ecopy${count}_b copy${count}_b 0 $b 0 1\n"
    append sources "vcopy${count}_step copy${count}_raised copy${count}_g $gate_step\n"
    append sources "vcopy${count}_a copy${count}_d copy${count}_da 0\n"
    append sources "vcopy${count}_b copy${count}_d copy${count}_db 0\n"
    append sources "xcopy${count}_a copy${count}_da copy${count}_g copy${count}_s copy${count}_b $model $sizes\n"
    append sources "xcopy${count}_b copy${count}_db copy${count}_raised copy${count}_s copy${count}_b $model $sizes\n"
    append sources "vunit$count unit$count 0 pwl(\n[unit_noise]+ )\n"
    append sources "bgm$count gm$count 0 v = ((i(vcopy${count}_b) - i(vcopy${count}_a))^2 / $gate_step^2 + 1e-18)^0.25\n"
    append sources "rgm$count gm$count gm${count}_filtered 1k\n"
    append sources "cgm$count gm${count}_filtered 0 5f\n"
    append sources "bnoise$count $d $s i = {noise_on} * [format %.6g $scale] * v(gm${count}_filtered) * v(unit$count)\n"
}
file mkdir [file join $folder decisions]
set channel [open [file join $folder decisions comparator_noise_sources.spice] w]
puts -nonewline $channel $sources
close $channel

# Run the compare readout estimate, which gives the held level and the gains
proc with_cells {text} {
    return [regsub {\n} [string map $::map $text] \
        "\n\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"]
}
set readout_path [measure::run_deck $folder noise_compare \
    [with_cells [measure::read_text [file join $root benches noise_compare.sp]]] \
    "decision_noise: running the compare readout estimate at $corner"]
set readout [measure::deck_figures $readout_path noise_compare \
    {held_v outs_v outr_v diff_gain follower_gain compare_noise_mv}]

# Run the decisions
set deck [with_cells $decision_text]
set levels ".param outs_level=[dict get $readout outs_v] outr_level=[dict get $readout outr_v]"
if {![regsub -line {^\.param outs_level=\S+ outr_level=\S+} $deck $levels deck]} {
    error "decision_noise: benches/comparator_noise.sp sets no outs_level and outr_level"
}
set decision_path [measure::run_deck $folder decisions $deck "decision_noise: running the decisions at $corner"]

# Read one decision a cycle, late in the reset phase that follows it
# OUTR's source is taken 0.5 ns after the clock's rise, inside the decision.
set rows [measure::read_columns [file join $decision_path decisions.dat] 5]
set times [lmap row $rows {lindex $row 0}]
set clock [lmap row $rows {lindex $row 1}]
set reference [lmap row $rows {lindex $row 2}]
set output [lmap row $rows {lindex $row 3}]
set half [expr {[lindex $rows 0 4] / 2}]
set rises [measure::crossings $times $clock $half rise]
if {[llength $rises] != $cycles} {
    error "decision_noise: [llength $rises] clock rises in the record, expected $cycles"
}
set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
set deciding [lmap rise [lrange $rises 0 end-1] {expr {$rise + 0.5e-9}}]
set reading [lmap rise [lrange $rises 0 end-1] {expr {$rise + $period - 0.2e-9}}]
set inputs [measure::interp $times $reference $deciding]
set decisions [lmap level [measure::interp $times $output $reading] {expr {$level > $half}}]
set curve [measure::scurve $inputs $decisions]
set sigma [dict get $curve sigma]
say "[dict get $curve wrong] of [llength $decisions] decisions on the wrong side of the trip point"

# Refer the width to the hold node and to the rail
dict with readout {
    set hold_gain [expr {$diff_gain / $follower_gain}]
    set comparator_hold_uv [expr {$sigma / $follower_gain * 1e6}]
    set comparator_rail_mv [expr {$sigma / $diff_gain * 1e3}]
    set decision_mv [expr {hypot($compare_noise_mv, $comparator_rail_mv)}]
    set decision_hold_mv [expr {$decision_mv * $hold_gain}]
}

# Report
puts [format "held_v = %.4f" [dict get $readout held_v]]
puts [format "comparator_noise_uv = %.1f" [expr {$sigma * 1e6}]]
puts [format "comparator_hold_uv = %.1f" $comparator_hold_uv]
puts [format "comparator_rail_mv = %.3f" $comparator_rail_mv]
puts [format "compare_noise_mv = %.3f" [dict get $readout compare_noise_mv]]
puts [format "decision_noise_mv = %.3f" $decision_mv]
puts [format "decision_noise_hold_mv = %.4f" $decision_hold_mv]
