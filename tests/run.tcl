# Measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# Read the known misses, one name and its reason a line
set known_misses {}
set misses_path [file join $root tests known_misses.txt]
if {[file exists $misses_path]} {
    set channel [open $misses_path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set known_misses $name $reason
    }
    close $channel
}

# Run a post script in a fresh run folder and return its figures
# The writer is a command prefix, called with the folder, that writes the records.
proc post_figures {script arguments writer} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base post.[pid].[incr ::post_runs]]
    file mkdir $folder
    try {
        {*}$writer $folder
        set ::env(SIGNOFF_DIR) $folder
        set output [exec tclsh [file join $::root scripts $script] {*}$arguments]
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        file delete -force $folder
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
set post_runs 0

set passed 0
set failed 0
set unexpected 0

# Run one case in its own scope and report it
proc case {name body} {
    global passed failed unexpected known_misses
    if {[catch {apply [list {} $body]} message]} {
        incr failed
        if {[dict exists $known_misses $name]} {
            puts "known miss $name: [dict get $known_misses $name] ($message)"
        } else {
            incr unexpected
            puts "FAIL $name: $message"
        }
    } else {
        incr passed
        puts "pass $name"
        if {[dict exists $known_misses $name]} {
            puts "note: $name passes but is listed as a known miss"
        }
    }
}

# Compare within an absolute tolerance
proc check_close {what actual expected tolerance} {
    if {!(abs($actual - $expected) <= $tolerance)} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

# Require an error whose message matches a glob pattern
proc check_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised, expected one matching '$pattern'"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Source every test file
set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
if {[llength $files] == 0} {
    puts "FAIL no test files found"
    incr failed
    incr unexpected
}
foreach file $files {
    puts "running [file tail $file]"
    if {[catch {source $file} message]} {
        puts "FAIL [file tail $file] did not load: $message"
        incr failed
        incr unexpected
    }
}

puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
