package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root layout cdl.tcl]
source [file join $root layout layout.tcl]
set cases [file join $root tests cases layout]

# Magic's commands, recording what is painted
set painted {}
set current {}
proc box {args} { set ::current [lmap value $args {string map {um {}} $value}] }
proc paint {layer} { lappend ::painted [list $layer {*}$::current] }
foreach command {load property label port} {
    proc $command {args} {}
}

proc columns_of {cell sites items} {
    set ::painted {}
    ::dulvar::layout::frame $cell $sites [file join $::cases $cell.cdl]
    set columns [::dulvar::layout::columns $items]
    return [lmap name [dict keys $columns] {format %.3f [dict get $columns $name x]}]
}

proc inverter {args} {
    return [list {contact vdd rail rail} {gate a MP0 MN0} {*}$args {contact y net net}]
}

test layout-1 "an inverter's columns sit at the minimum spacings" -body {
    columns_of pair 2 [inverter]
} -result {0.260 0.475 0.690}

test layout-2 "columns that fill the cell exactly fit" -body {
    columns_of pair 2 [inverter {space 0.01}]
} -result {0.260 0.475 0.700}

test layout-3 "columns 5 nm wider than the cell fail" -body {
    columns_of pair 2 [inverter {space 0.015}]
} -returnCodes error -result {the columns need 0.965 um, the cell is 0.96 um wide}

test layout-4 "a change of width widens the gap to overhang plus poly spacing" -body {
    columns_of pair 3 {{contact y net net} {gate a MP0 MN0} {contact vdd rail rail}
        {gate b MP1 MN1} {contact z net net}}
} -result {0.260 0.475 0.715 0.950 1.165}

test layout-5 "an uncontacted stack keeps only the poly spacing" -body {
    columns_of nand 3 {{contact c0 rail net} {gate a MP0 MN0} {contact c1 net open}
        {gate b MP1 MN1} {contact c2 rail rail}}
} -result {0.260 0.475 0.690 0.905 1.120}

test layout-6 "a contact shifted to exactly 0.055 um from a gate passes" -body {
    columns_of pair 4 {{contact y net net} {gate a MP0 MN0} {space 0.1} {contact vdd rail rail 0.05}
        {gate b MP0 MN0} {contact z net net}}
} -result {0.260 0.475 0.790 1.005 1.220}

test layout-7 "a contact shifted 5 nm closer fails" -body {
    columns_of pair 4 {{contact y net net} {gate a MP0 MN0} {space 0.1} {contact vdd rail rail 0.055}
        {gate b MP0 MN0} {contact z net net}}
} -returnCodes error -match glob -result {contact vdd lies 0.05* um from gate b}

test layout-8 "a run that begins with a gate fails" -body {
    columns_of pair 2 {{gate a MP0 MN0} {contact y net net}}
} -returnCodes error -match glob -result {a diffusion run must begin and end with a contact*}

test layout-9 "two gates with no contact column between them fail" -body {
    columns_of pair 3 {{contact y net net} {gate a MP0 MN0} {gate b MP1 MN1} {contact z net net}}
} -returnCodes error -result {b follows a with no contact column between them}

test layout-10 "an unknown item fails" -body {
    columns_of pair 2 {{contact y net net} {gate a MP0 MN0} {via x} {contact z net net}}
} -returnCodes error -result {unknown column item 'via x'}

test layout-11 "a split gate whose halves take one net fails" -body {
    columns_of pair 2 [list {contact vdd rail rail} {gate a MP0 MN0 split} {contact y net net}]
} -returnCodes error -result {a is split, yet both its devices take A}

test layout-17 "a gate whose halves take two nets must be marked split" -body {
    columns_of pair 2 [list {contact vdd rail rail} {gate a MP0 MN1} {contact y net net}]
} -returnCodes error -result {a's devices take A and B, so it must be split}

test layout-12 "an hvt device is refused" -body {
    columns_of hvt 2 [inverter]
} -returnCodes error -result {MP0: the generator cannot draw sky130_fd_pr__pfet_01v8_hvt}

test layout-13 "a contact side other than band or rail fails" -body {
    columns_of pair 2 {{contact vdd rail rail} {gate a MP0 MN0} {contact y net net 0 middle}}
} -returnCodes error -result {contact y: 'middle' is neither band nor rail}

test layout-14 "a net contact stacked toward the rail keeps the li1 spacing to the rail" -body {
    columns_of pair 2 [list {contact vdd rail rail} {gate a MP0 MN0} {contact y net net 0 rail}]
    lmap shape $::painted {
        if {[lindex $shape 0] ni {ndc pdc} || abs([lindex $shape 1] - 0.605) > 1e-6} continue
        lrange $shape 1 end
    }
} -result {{0.605 0.335 0.775 0.505} {0.605 2.825 0.775 2.995}}

test layout-15 "a cell script must name the cell of its schematic" -body {
    ::dulvar::layout::frame other 2 [file join $cases pair.cdl]
} -returnCodes error -match glob -result {*pair.cdl holds pair, not other}

test layout-16 "snapping never shortens a distance" -body {
    list [::dulvar::layout::_snap 0 0.43 0.005] [::dulvar::layout::_snap 0 0.4301 0.005]
} -result {0.43 0.435}

proc merge {args} {
    return [exec tclsh [file join $::root scripts merge_lef.tcl] {*}$args 2>@1]
}
set output [makeFile {} merged.lef]

test merge-1 "merged macros follow one header and end the library" -body {
    merge $output [file join $cases cell_b.lef] [file join $cases cell_a.lef]
    set handle [open $output]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [string match "# Generated*" [lindex $lines 0]] [lsearch -all -inline -regexp $lines {^(MACRO|END LIBRARY)}]
} -result {1 {{MACRO cell_a} {MACRO cell_b} {END LIBRARY}}}

test merge-2 "an abstract without its macro fails" -body {
    merge $output [file join $cases no_macro.lef]
} -returnCodes error -match glob -result {*no_macro.lef: no MACRO no_macro*}

test merge-3 "a missing abstract fails" -body {
    merge $output [file join $cases absent.lef]
} -returnCodes error -match glob -result {*absent.lef*}

test merge-4 "no abstract at all fails" -body {
    merge $output
} -returnCodes error -match glob -result {usage:*}

removeFile merged.lef
cleanupTests
