package require tcltest 2.5
namespace import ::tcltest::*

if {![info exists ::env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set; the pin access check runs under a Python with the klayout module"
}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pin_access]
set drawn [makeDirectory pin_access]

# every case is drawn once, into a GDS named after its cell
foreach path [glob -directory $cases *.case] {
    set name [file rootname [file tail $path]]
    exec $::env(PYTHON_EXE) [file join $root tests draw_case.py] $path [file join $drawn $name.gds] 2>@1
}

# exit status and output; -u keeps the error lines in order with the rest
proc access {args} {
    set command [list $::env(PYTHON_EXE) -u [file join $::root scripts pin_access.py] --gds-dir $::drawn {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}

# the shipped template with one variable line replaced
proc template_with {name line} {
    set handle [open [file join $::root tech template.tcl]]
    set text [read $handle]
    close $handle
    if {![regsub -line "^(\\s*)variable $name\\s.*$" $text "\\1$line" text]} {
        error "no variable $name in the template"
    }
    return [makeFile $text template_$name.tcl $::drawn]
}

test pin_access-1 "a pin with exactly two access points passes" -body {
    access two
} -result {0 {two A 2
pass: 1 signal pin in 1 cell, each with two access points or more}}

test pin_access-2 "a pin with exactly one access point fails" -body {
    access one
} -result {1 {one A 1
fail: under two access points: one A}}

test pin_access-3 "an mcon 0.005 um past the end of the pin loses its point" -body {
    access short_pin
} -match glob -result {1 {short_pin A 1
fail:*}}

test pin_access-4 "an mcon 0.005 um past the li1 under the pin loses its point" -body {
    access short_li1
} -match glob -result {1 {short_li1 A 1
fail:*}}

test pin_access-5 "pads of two pins exactly at the met1 spacing keep their points" -body {
    access stack
} -match glob -result {0 {stack A 2
stack B 2
pass:*}}

test pin_access-6 "the same pads 0.001 um under the met1 spacing lose their points" -body {
    access --template [template_with met1_spacing {variable met1_spacing 0.141}] stack
} -result {1 {stack A 1
stack B 1
fail: under two access points: stack A, stack B}}

foreach {number name count} {
    7 metal_near 1
    8 metal_clear 2
    9 metal_corner_near 1
    10 metal_corner_clear 2
} {
    test pin_access-$number "the cell's met1 near a pad: $name" -body [list access $name] \
        -match glob -result "[expr {$count < 2}] {$name A $count\n*}"
}

test pin_access-11 "a missing GDS fails" -body {
    access absent
} -match glob -result {1 {error: absent: *absent.gds: no such GDS file
fail: not checked: absent}}

test pin_access-12 "a text file in place of a GDS fails" -body {
    file copy -force [file join $cases garbled.txt] [file join $drawn garbled.gds]
    access garbled
} -match glob -result {1 {error: garbled: *garbled.gds: not a GDS file
fail:*}}

test pin_access-13 "a truncated GDS fails" -body {
    set handle [open [file join $drawn two.gds] rb]
    set head [read $handle 120]
    close $handle
    set handle [open [file join $drawn truncated.gds] wb]
    puts -nonewline $handle $head
    close $handle
    access truncated
} -match glob -result {1 {error: truncated: *truncated.gds: cannot read GDS*}}

test pin_access-14 "a GDS without the named cell fails" -body {
    file copy -force [file join $drawn two.gds] [file join $drawn other.gds]
    access other
} -match glob -result {1 {error: other: *other.gds: no cell other
fail:*}}

test pin_access-15 "a label on no pin shape fails" -body {
    access stray_label
} -match glob -result {1 {error: stray_label: *: label B at (0.720, 1.110) lies on no 67/16 pin shape
fail:*}}

test pin_access-16 "a pin shape without a label fails" -body {
    access unlabelled
} -match glob -result {1 {error: unlabelled: *: pin shape (0.635 0.840 0.805 1.380) on 67/16 has no label
fail:*}}

test pin_access-17 "a cell without signal pins fails unless named with --no-pins" -body {
    list [access bare] [access --no-pins bare]
} -match glob -result {{1 {error: bare: *: no signal pin (*)
fail:*}} {0 {bare no signal pins
pass: 0 signal pins in 1 cell, *}}}

test pin_access-18 "a cell with signal pins named with --no-pins fails" -body {
    access --no-pins two
} -match glob -result {1 {error: two: *: signal pins A in a cell named with --no-pins
fail:*}}

test pin_access-19 "a template line the reader cannot parse fails" -body {
    access --template [template_with met1_pitch {variable met1_pitch [expr {0.37}]}] two
} -match glob -result {1 {error: *template_met1_pitch.tcl:*: cannot parse 'variable met1_pitch \[expr {0.37}\]'
fail: the template cannot be read, so no cell was checked}}

test pin_access-19a "a zero met1 or met2 track pitch fails" -body {
    list [access --template [template_with met1_pitch {variable met1_pitch 0}] two] \
        [access --template [template_with met2_pitch {variable met2_pitch 0.000}] two]
} -match glob -result {{1 {error: *template_met1_pitch.tcl: a track pitch is zero
fail: the template cannot be read, so no cell was checked}} {1 {error: *template_met2_pitch.tcl: a track pitch is zero
fail: the template cannot be read, so no cell was checked}}}

test pin_access-20 "a template without a value the check needs fails" -body {
    access --template [template_with mcon_size {# no mcon size}] two
} -match glob -result {1 {error: *template_mcon_size.tcl: no value for mcon_size
fail:*}}

test pin_access-21 "the shipped cells pass with the generator's counts" -body {
    access --gds-dir [file join $root build gds] dulvar_inv_1 dulvar_latch_1 dulvar_tbufn_1 dulvar_icg_1 \
        --no-pins dulvar_tap_1 --no-pins dulvar_fill_1
} -result {0 {dulvar_inv_1 A 4
dulvar_inv_1 Y 4
dulvar_latch_1 D 4
dulvar_latch_1 GATE 2
dulvar_latch_1 Q 3
dulvar_tbufn_1 A 3
dulvar_tbufn_1 TE_B 4
dulvar_tbufn_1 Z 4
dulvar_icg_1 CLK 2
dulvar_icg_1 GATE 2
dulvar_icg_1 GCLK 4
dulvar_tap_1 no signal pins
dulvar_fill_1 no signal pins
pass: 11 signal pins in 6 cells, each with two access points or more}}

removeDirectory pin_access
cleanupTests
