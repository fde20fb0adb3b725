package require tcltest 2.5

# The runner keeps its own state in a namespace, because the test files
# are sourced at global level and their cases set global variables.
namespace eval ::runner {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable results [dict create passed 0 failed 0 skipped 0 unselected 0]
    variable failures {}
    variable broken {}
}
file mkdir [file join $::runner::root build tests]
::tcltest::configure -tmpdir [file join $::runner::root build tests] {*}$argv

# a case left out by -match or -skip was not asked for, which is not a skip
proc ::runner::selected {name} {
    foreach pattern [::tcltest::configure -skip] {
        if {[string match $pattern $name]} { return 0 }
    }
    foreach pattern [::tcltest::configure -match] {
        if {[string match $pattern $name]} { return 1 }
    }
    return 0
}

# counted per case, since cleanupTests resets the counts of each file
rename ::tcltest::test ::tcltest::test_case
proc ::tcltest::test {name args} {
    variable numTests
    set failed $numTests(Failed)
    set skipped $numTests(Skipped)
    uplevel 1 [list ::tcltest::test_case $name {*}$args]
    if {![::runner::selected $name]} {
        dict incr ::runner::results unselected
    } elseif {$numTests(Failed) > $failed} {
        dict incr ::runner::results failed
        lappend ::runner::failures $name
    } elseif {$numTests(Skipped) > $skipped} {
        dict incr ::runner::results skipped
    } else {
        dict incr ::runner::results passed
    }
}

# each file is sourced here, so that a file that stops with an error fails the run
namespace eval ::runner {
    variable files {}
    foreach pattern [::tcltest::configure -file] {
        lappend files {*}[glob -nocomplain -directory $here $pattern]
    }
    foreach file [lsort -unique $files] {
        puts [file tail $file]
        if {[catch {uplevel #0 [list source $file]} message]} {
            puts "error in [file tail $file]: $message"
            lappend broken [file tail $file]
        }
    }
}

# a failing case listed as "miss:tests:NAME" in signoff/pending stays in
# the count but does not fail the run
namespace eval ::runner {
    variable listed {}
    variable pending [file join $root signoff pending]
    if {[file exists $pending]} {
        set handle [open $pending]
        foreach line [split [read $handle] \n] {
            if {[regexp {^miss:tests:(\S+)} $line -> name]} {
                lappend listed $name
            }
        }
        close $handle
    }
    variable unlisted {}
    foreach name $failures {
        if {$name in $listed} {
            puts "listed miss: $name"
        } else {
            lappend unlisted $name
        }
    }
    if {$broken ne ""} {
        lappend unlisted {*}$broken
    }
    if {[dict get $results passed] + [dict get $results failed] == 0} {
        puts "no test case ran"
        lappend unlisted none
    }
    if {[dict get $results skipped] > 0} {
        puts "skipped: [dict get $results skipped] (a skip is never a pass)"
        lappend unlisted skipped
    }
    if {[dict get $results unselected] > 0} {
        puts "not asked for: [dict get $results unselected]"
    }
    puts "[dict get $results passed] passed, [dict get $results failed] failed"
    exit [expr {[llength $unlisted] > 0}]
}
