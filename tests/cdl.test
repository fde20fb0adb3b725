package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root layout cdl.tcl]
set cases [file join $root tests cases cdl]

proc read_case {name} {
    return [::dulvar::cdl::read [file join $::cases $name.cdl]]
}

test cdl-1 "widths are read by instance name, with continuation lines" -body {
    set schematic [read_case sizes]
    lmap name {MP0 MP1 MN0 MN1} {::dulvar::cdl::width $schematic $name}
} -result {0.42 0.42 0.36 0.65}

test cdl-2 "ports keep the order of the .subckt line" -body {
    dict get [read_case sizes] ports
} -result {A Y VPWR VGND}

test cdl-3 "a device missing from the schematic fails" -body {
    ::dulvar::cdl::width [read_case sizes] MN9
} -returnCodes error -result {sizes: no device MN9 in the schematic}

test cdl-4 "a garbled width fails" -body {
    read_case garbled_width
} -returnCodes error -match glob -result {*W of MP0: '0.4x2' is not a length in um}

test cdl-5 "an nfet 5 nm under 0.36 um fails" -body {
    read_case narrow_nfet
} -returnCodes error -match glob -result {*W of MN0 is 0.355 um, under the 0.36 um minimum*}

test cdl-6 "a pfet 5 nm under 0.42 um fails" -body {
    read_case narrow_pfet
} -returnCodes error -match glob -result {*W of MP0 is 0.415 um, under the 0.42 um minimum*}

test cdl-6a "an nfet 1 nm under 0.36 um fails" -body {
    read_case near_nfet
} -returnCodes error -match glob -result {*W of MN0 is 0.359 um, under the 0.36 um minimum*}

test cdl-6b "a pfet 1 nm under 0.42 um fails" -body {
    read_case near_pfet
} -returnCodes error -match glob -result {*W of MP0 is 0.419 um, under the 0.42 um minimum*}

test cdl-7 "a missing width fails" -body {
    read_case no_width
} -returnCodes error -match glob -result {*MP0 has no W}

test cdl-8 "a gate under the minimum length fails" -body {
    read_case short_gate
} -returnCodes error -match glob -result {*L of MP0 is 0.14 um, under the minimum gate length}

test cdl-9 "a device of another kit fails" -body {
    read_case other_kit
} -returnCodes error -result {'nokit__nfet_01v8' is not a device of the template}

test cdl-10 "a subcircuit with no .ends fails" -body {
    read_case no_ends
} -returnCodes error -match glob -result {*.subckt no_ends has no .ends}

test cdl-11 "an instance name used twice fails" -body {
    read_case twice
} -returnCodes error -match glob -result {*MN0 is defined twice}

test cdl-12 "a transistor with three nets fails" -body {
    read_case three_nets
} -returnCodes error -match glob -result {*needs four nets and a model}

test cdl-13 "a missing file fails" -body {
    read_case absent
} -returnCodes error -match glob -result {cannot read CDL file *absent.cdl'}

test cdl-14 "every cell's schematic reads" -body {
    set names {}
    foreach path [lsort [glob [file join $root cells * *.cdl]]] {
        lappend names [dict get [::dulvar::cdl::read $path] name]
    }
    set names
} -result {dulvar_buf_4 dulvar_fill_1 dulvar_fill_2 dulvar_fill_4 dulvar_icg_1 dulvar_inv_1 dulvar_inv_2 dulvar_latch_1 dulvar_tap_1\
    dulvar_tbufn_1 dulvar_tie_1}

cleanupTests
