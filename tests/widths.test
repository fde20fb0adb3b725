package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root layout cdl.tcl]
source [file join $root layout widths.tcl]
set cases [file join $root tests cases widths]
set schematic [::dulvar::cdl::read [file join $cases cell.cdl]]

proc groups_of {name} {
    return [::dulvar::widths::read [file join $::cases $name.widths] $::schematic]
}

test widths-1 "groups, ranges and runs are read" -body {
    set widths [groups_of good]
    list [dict get $widths runs] [::dulvar::widths::range $widths MN1] [dict get $widths owner MP1]
} -result {{{MP0 MP1} {MN0 MN1}} {0.36 1.3 1.09} MP1}

test widths-2 "a shipped width exactly at the top of its range passes" -body {
    ::dulvar::widths::range [groups_of at_most] MP1
} -result {0.42 0.84 1.25}

test widths-3 "a shipped width 0.01 um over the top of its range fails" -body {
    groups_of over
} -returnCodes error -result {MP1: W = 0.84 um is over the 0.83 um most width of group MP1}

test widths-4 "a shipped width exactly at the bottom of its range passes" -body {
    ::dulvar::widths::range [groups_of at_least] MP1
} -result {0.84 1.0 1.25}

test widths-5 "a shipped width 0.01 um under the bottom of its range fails" -body {
    groups_of under
} -returnCodes error -result {MP1: W = 0.84 um is under the 0.85 um least width of group MP1}

test widths-6 "a pfet range that starts at 0.41 um fails" -body {
    groups_of narrow
} -returnCodes error -match glob -result {*MP0 starts at 0.41 um, under the 0.42 um minimum of sky130_fd_pr__pfet_01v8}

test widths-7 "a range that reaches into the gap between one and two fingers fails" -body {
    groups_of gap
} -returnCodes error -match glob -result {*MN1 reaches into the refused gap from 0.71 to 0.71 um, where 2 fingers*}

test widths-8 "ranges that end at the strip and start at two minimum fingers pass" -body {
    set widths [groups_of gap_edge]
    list [::dulvar::widths::range $widths MN0] [::dulvar::widths::range $widths MN1]
} -result {{0.36 0.7 0.7} {0.72 0.8 0.7}}

test widths-9 "a range off the 0.01 um grid fails" -body {
    groups_of offgrid
} -returnCodes error -match glob -result {*1.005 um is off the 0.01 um width grid}

foreach {number name message} {
    10 short_line {*a group needs a name, a least and a most width}
    11 not_number {*'wide' is not a width in um}
    12 unbalanced {*cannot be read}
    13 keyword {*'grup' is neither group nor run}
    14 option {*unknown option '-finger'}
    15 twice {*MP0 is in P1 and in MP0}
    16 missing {*MN1 is in no width group}
    17 ghost {*MN2 is not in the schematic}
    18 no_run {*group MN1 is in no run}
    19 bad_run {*run names MN9, which is no group}
    20 two_runs {*MN1 is in two runs}
    21 mixed {*MP0 mixes sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8}
    22 unequal {*the devices of P differ in width (0.42, 0.84 um)}
    23 empty {*no width group}
    23b strip_offgrid {*strip 0.613 um of MN0 is off the 0.005 um drawing grid}
} {
    test widths-$number "a garbled or inconsistent widths file fails: $name" -body [list groups_of $name] \
        -returnCodes error -match glob -result $message
}

test widths-24 "a missing widths file fails" -body {
    groups_of absent
} -returnCodes error -match glob -result {cannot read widths file *absent.widths'}

test widths-25 "a width exactly at a finger boundary and 0.01 um past it" -body {
    list [::dulvar::widths::finger_count 1.25 1.25] [::dulvar::widths::finger_count 1.26 1.25] \
        [::dulvar::widths::finger_count 2.50 1.25] [::dulvar::widths::finger_count 2.51 1.25]
} -result {1 2 2 3}

test widths-26 "fingers on the 0.005 um grid add up to the width" -body {
    list [::dulvar::widths::finger_widths 1.26 2] [::dulvar::widths::finger_widths 1.01 3]
} -result {{0.63 0.63} {0.34 0.335 0.335}}

test widths-27 "the template's strips hold 1.25 um of pfet and 1.09 um of nfet" -body {
    list [format %.3f [::dulvar::widths::strip_limit sky130_fd_pr__pfet_01v8]] \
        [format %.3f [::dulvar::widths::strip_limit sky130_fd_pr__nfet_01v8]]
} -result {1.250 1.090}

# the set builder on the shipped cells
set sets [makeDirectory sets]
proc build_set {set args} {
    set folder [file join $::sets $set]
    file delete -force $folder
    exec tclsh [file join $::root scripts width_set.tcl] $set $folder {*}$args 2>@1
    set report {}
    set handle [open [file join $folder report.txt]]
    foreach line [lrange [split [string trim [read $handle]] \n] 1 end] {
        lassign $line cell group shipped width
        dict set report $group [list $width [string match "*held by its range*" $line]]
    }
    close $handle
    return $report
}

test widths-28 "down gives a pfet at 0.42 um no step and reports it" -body {
    set report [build_set down dulvar_latch_1]
    list [dict get $report MPI] [dict get $report MPO]
} -result {{0.42 1} {0.64 0}}

test widths-29 "up steps every group up one grid step" -body {
    set report [build_set up dulvar_latch_1]
    list [dict get $report MPI] [dict get $report MNO]
} -result {{0.43 0} {0.43 0}}

test widths-30 "odd and even move neighbours along a run in opposite directions" -body {
    set odd [build_set odd dulvar_latch_1]
    set even [build_set even dulvar_latch_1]
    list [lmap group {MPO MPK} {lindex [dict get $odd $group] 0}] [lmap group {MPO MPK} {lindex [dict get $even $group] 0}]
} -result {{0.66 0.64} {0.64 0.66}}

test widths-31 "low and high take the ends of each range" -body {
    set low [build_set low dulvar_inv_1]
    set high [build_set high dulvar_inv_1]
    list [dict get $low MP0] [dict get $high MP0]
} -result {{0.42 0} {1.25 0}}

test widths-32 "the set's schematic carries its widths" -body {
    build_set high dulvar_inv_1
    set schematic [::dulvar::cdl::read [file join $sets high cells dulvar_inv_1.cdl]]
    lmap device {MP0 MN0} {::dulvar::cdl::width $schematic $device}
} -result {1.25 1.0}

test widths-33 "an unknown set fails" -body {
    build_set wide dulvar_inv_1
} -returnCodes error -match glob -result {*unknown width set 'wide'*}

test widths-34 "a call without cells fails" -body {
    exec tclsh [file join $root scripts width_set.tcl] low [file join $sets low] 2>@1
} -returnCodes error -match glob -result {usage:*}

test widths-35 "a missing cell fails" -body {
    build_set low dulvar_nothing_1
} -returnCodes error -match glob -result {*cannot read CDL file*}

removeDirectory sets
cleanupTests
