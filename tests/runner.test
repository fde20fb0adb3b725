package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# runs the runner in a scratch project on one case file
proc run_cases {name args} {
    set project [makeDirectory runner_$name]
    file mkdir [file join $project tests]
    file copy -force [file join $::root tests all.tcl] [file join $project tests all.tcl]
    file copy -force [file join $::root tests cases runner $name.test] [file join $project tests $name.test]
    set failed [catch {exec tclsh [file join $project tests all.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $failed [lindex [split [string trim $output] \n] end]
}

test runner-1 "a failing case fails the run however a test file sets the runner's names" -body {
    run_cases clobber
} -result {1 {1 passed, 1 failed}}

test runner-2 "a case skipped by a constraint fails the run" -body {
    run_cases constrained
} -result {1 {1 passed, 0 failed}}

test runner-3 "cases left out by -match are not asked for, and the run passes on the rest" -body {
    run_cases constrained -match constrained-1
} -result {0 {1 passed, 0 failed}}

test runner-4 "a -match that selects nothing fails" -body {
    run_cases constrained -match nothing
} -result {1 {0 passed, 0 failed}}

cleanupTests
