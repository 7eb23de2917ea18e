# Counter flow bench

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set config [file join $root flow config.mk]

proc progress {message} {
    puts stderr "counter_flow: $message"
    flush stderr
}

proc fail {message} {
    progress "FAIL $message"
    exit 1
}

# Read a number that must be finite
proc finite {value what} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "$what is not a finite number ($value)"
    }
    return $value
}

# Read a metrics file that the flow wrote
proc read_metrics {path} {
    if {![file exists $path]} { fail "no metrics in $path" }
    set handle [open $path]
    set metrics [json::json2dict [read $handle]]
    close $handle
    return $metrics
}

package require json

# Check the tools and kits
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} { fail "$name does not name a folder" }
}

if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} {
    set cores $::env(NUM_CORES)
} else {
    # Two cores keep the flow's share of the sign-off run's budget
    set cores [expr {min(2, [exec nproc])}]
}

# Yosys's abc hangs under a long TMPDIR
set ::env(TMPDIR) /tmp

set make [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config NUM_CORES=$cores]

# Start from an empty run folder, so no earlier result is read
file delete -force $work
file mkdir $work
cd $work

# Take the corners and folders from the flow's own settings
set settings {}
foreach line [split [exec {*}$make print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RESULTS_DIR print-LOG_DIR print-REPORTS_DIR] \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} { dict set settings $name [string trim $value] }
}
foreach name {CORNERS RESULTS_DIR LOG_DIR REPORTS_DIR} {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} { fail "the flow does not set $name" }
}
foreach corner {slow fast} {
    if {$corner ni [dict get $settings CORNERS]} { fail "the flow's CORNERS leave out $corner" }
}
set results [file normalize [dict get $settings RESULTS_DIR]]
set logs [file normalize [dict get $settings LOG_DIR]]
set reports [file normalize [dict get $settings REPORTS_DIR]]

# Run the flow from RTL to GDS
progress "running the flow on [file join $root rtl js_counter.sv] with $cores cores in $work"
set start [clock seconds]
set log [open [file join $work flow.log] w]
set pipe [open |[concat $make finish 2>@1] r]
set first_error ""
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {$first_error eq "" && [regexp {ERROR|Error} $line]} { set first_error [string trim $line] }
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage] || [regexp {scripts/synth\.sh \S+/(\S+)\.tcl} $line -> stage]} {
        progress "step $stage"
    }
}
close $log
if {[catch {close $pipe} message]} {
    fail "the flow stopped ($first_error), see [file join $work flow.log]"
}
progress "flow done in [expr {[clock seconds] - $start}] s"

foreach file {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $file]]} { fail "the flow left no $file" }
}

# Show the flow's own slacks beside the ones timed below
set final [read_metrics [file join $logs 6_report.json]]
foreach name {setup hold} {
    set key finish__timing__${name}__ws
    if {[dict exists $final $key]} { progress "the flow's own worst $name slack [dict get $final $key] ns, all corners at once" }
}

# Count the detailed router's violations, from its metrics and its report
set metrics [read_metrics [file join $logs 5_2_route.json]]
if {![dict exists $metrics detailedroute__route__drc_errors]} { fail "the routing metrics hold no violation count" }
set violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $violations] || $violations < 0} { fail "unreadable violation count ($violations)" }

set report_file [file join $reports 5_route_drc.rpt]
if {![file exists $report_file]} { fail "no routing violation report $report_file" }
set handle [open $report_file]
set listed [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
if {$listed != $violations} { fail "the router counted $violations violations but its report lists $listed" }
progress "detailed routing left $violations violations"

# Time the routed block at each corner on its own
set setup {}
set hold {}
foreach corner [dict get $settings CORNERS] {
    set key [string toupper $corner]_LIB_FILES
    if {![dict exists $settings $key] || [dict get $settings $key] eq ""} { fail "the flow gives no $key" }
    set ::env(COUNTER_CORNER) $corner
    set ::env(COUNTER_LIBERTY) [dict get $settings $key]
    set ::env(COUNTER_RESULTS) $results
    set ::env(COUNTER_SDC) [file join $root flow js_counter.sdc]
    set timing_log [file join $work timing_$corner.log]
    progress "timing the routed block at $corner ([file tail [dict get $settings $key]])"
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow report_timing.tcl] > $timing_log 2>@1} message]} {
        fail "openroad stopped at $corner, see $timing_log"
    }
    set handle [open $timing_log]
    set text [read $handle]
    close $handle
    foreach name {setup hold} {
        set found [regexp -all -inline -line "^counter_timing $corner $name (\\S+)\$" $text]
        if {[llength $found] != 2} { fail "no single $name slack at $corner in $timing_log" }
        set slack [finite [lindex $found 1] "$name slack at $corner"]
        lappend $name $slack
        progress "$corner $name slack $slack ns"
    }
}

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = $violations"
