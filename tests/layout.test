package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root layout cdl.tcl]
source [file join $root layout widths.tcl]
source [file join $root layout layout.tcl]
set cases [file join $root tests cases layout]

# Magic's commands, recording what is painted and set
set painted {}
set current {}
set properties [dict create]
proc box {args} { set ::current [lmap value $args {string map {um {}} $value}] }
proc paint {layer} { lappend ::painted [list $layer {*}$::current] }
proc property {key value} { dict set ::properties $key $value }
foreach command {load label port} {
    proc $command {args} {}
}

proc start {cell {widths ""}} {
    set ::painted {}
    set ::properties [dict create]
    set ::dulvar::layout::schematic_path [file join $::cases $cell.cdl]
    set ::dulvar::layout::widths_path [file join $::cases [expr {$widths eq "" ? $cell : $widths}].widths]
    ::dulvar::layout::frame $cell
}

proc places {columns} {
    return [lmap name [dict keys $columns] {format %.3f [dict get $columns $name x]}]
}

proc inverter {args} {
    return [list {contact vdd rail rail} {gate a MP0 MN0} [list contact y net net {*}$args]]
}

# a cell of one inverter, shipped at the given widths
proc inverter_at {wp wn {widths inv}} {
    set path [makeFile {} inv.cdl]
    set handle [open $path w]
    puts $handle ".SUBCKT inv A Y VPWR VGND"
    puts $handle "MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=$wp L=0.15"
    puts $handle "MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=$wn L=0.15"
    puts $handle ".ENDS"
    close $handle
    set ::painted {}
    set ::dulvar::layout::schematic_path $path
    set ::dulvar::layout::widths_path [file join $::cases $widths.widths]
    ::dulvar::layout::frame inv
}

test layout-1 "an inverter's columns sit at the minimum spacings" -body {
    start inv
    places [::dulvar::layout::columns [inverter]]
} -result {0.260 0.475 0.690}

test layout-2 "columns that fill their sites exactly keep the site count" -body {
    start inv
    ::dulvar::layout::columns [inverter -left 0.225]
    ::dulvar::layout::finish
} -result 2

test layout-3 "columns 5 nm wider take one more site" -body {
    start inv
    ::dulvar::layout::columns [inverter -left 0.23]
    ::dulvar::layout::finish
} -result 3

test layout-4 "a change of width widens the gap to overhang plus poly spacing" -body {
    start pair
    places [::dulvar::layout::columns {{contact y net net} {gate a MP0 MN0} {contact vdd rail rail}
        {gate b MP1 MN1} {contact z net net}}]
} -result {0.260 0.475 0.710 0.950 1.165}

test layout-5 "an uncontacted stack keeps only the poly spacing" -body {
    start nand
    places [::dulvar::layout::columns {{contact c0 rail net} {gate a MP0 MN0} {contact c1 net open}
        {gate b MP1 MN1} {contact c2 rail rail}}]
} -result {0.260 0.475 0.690 0.905 1.120}

test layout-6 "a contact's least distance to the next gate moves that gate" -body {
    start inv
    places [::dulvar::layout::columns [list {contact vdd rail rail -right 0.3} {gate a MP0 MN0} {contact y net net}]]
} -result {0.260 0.560 0.775}

test layout-7 "a run that begins with a gate fails" -body {
    start inv
    ::dulvar::layout::columns {{gate a MP0 MN0} {contact y net net}}
} -returnCodes error -match glob -result {a diffusion run must begin and end with a contact*}

test layout-8 "two gates with no contact column between them fail" -body {
    start pair
    ::dulvar::layout::columns {{contact y net net} {gate a MP0 MN0} {gate b MP1 MN1} {contact z net net}}
} -returnCodes error -result {b follows a with no contact column between them}

test layout-9 "an unknown item fails" -body {
    start inv
    ::dulvar::layout::columns {{contact y net net} {gate a MP0 MN0} {via x} {contact z net net}}
} -returnCodes error -result {unknown column item 'via x'}

test layout-10 "a split gate whose halves take one net fails" -body {
    start inv
    ::dulvar::layout::columns {{contact vdd rail rail} {gate a MP0 MN0 split} {contact y net net}}
} -returnCodes error -result {a is split, yet both its devices take A}

test layout-11 "a gate whose halves take two nets must be marked split" -body {
    start gate
    ::dulvar::layout::columns {{contact a net net -pnet A -nnet A} {gate t MP0 MN0} {contact b net net}}
} -returnCodes error -result {t's devices take GN and G, so it must be split}

test layout-12 "an hvt device is refused" -body {
    start hvt
    ::dulvar::layout::columns [inverter]
} -returnCodes error -result {MP0: the generator cannot draw sky130_fd_pr__pfet_01v8_hvt}

test layout-13 "a contact side other than band or rail fails" -body {
    start inv
    ::dulvar::layout::columns {{contact vdd rail rail} {gate a MP0 MN0} {contact y net net -side middle}}
} -returnCodes error -result {contact y: 'middle' is neither band nor rail}

test layout-14 "an option without a value fails" -body {
    start inv
    ::dulvar::layout::columns {{contact vdd rail rail -most} {gate a MP0 MN0} {contact y net net}}
} -returnCodes error -result {contact vdd: options come in pairs}

foreach {number items message} {
    14a {{contact vdd rail rail -left wide} {gate a MP0 MN0} {contact y net net}} {contact vdd: -left 'wide' is not a length or count}
    14b {{contact vdd rail rail -most -1} {gate a MP0 MN0} {contact y net net}} {contact vdd: -most '-1' is not a length or count}
    14c {{contact vdd rail rail -wide 1} {gate a MP0 MN0} {contact y net net}} {contact vdd: unknown option '-wide'}
    14d {{contact vdd rail} {gate a MP0 MN0} {contact y net net}} {contact needs a name and two types: contact vdd rail}
    14e {{contact vdd rail tap} {gate a MP0 MN0} {contact y net net}} {contact vdd: 'tap' is not rail, net or open}
    14f {{contact vdd rail rail} {gate a MP0 MN0 half} {contact y net net}} {gate a: 'half' is not split}
    14g {{contact vdd rail rail} {contact y net net} {gate a MP0 MN0} {contact z net net}} {contacts vdd and y have no gate between them}
    14h {{contact vdd rail rail} {gate a MP0 MN0} {contact vdd net net}} {column vdd is given twice}
} {
    test layout-$number "a garbled column item fails" -body {
        start inv
        ::dulvar::layout::columns $items
    } -returnCodes error -result $message
}

test layout-15 "a net contact stacked toward the rail keeps the li1 spacing to the rail" -body {
    start inv
    ::dulvar::layout::columns {{contact vdd rail rail} {gate a MP0 MN0} {contact y net net -side rail}}
    lmap shape $::painted {
        if {[lindex $shape 0] ni {ndc pdc} || abs([lindex $shape 1] - 0.605) > 1e-6} continue
        lrange $shape 1 end
    }
} -result {{0.605 0.335 0.775 0.505} {0.605 2.825 0.775 2.995}}

test layout-15b "a column held to one contact draws one where its diffusion holds two" -body {
    set counts {}
    foreach most {0 1} {
        inverter_at 1.00 0.65
        set columns [::dulvar::layout::columns [list [list contact vdd rail rail -most $most] {gate a MP0 MN0} {contact y net net}]]
        set x [format %.3f [expr {[dict get $columns vdd x] - 0.085}]]
        lappend counts [llength [lsearch -all -regexp $::painted "^(pdc|ndc) $x "]]
    }
    set counts
} -result {5 2}

test layout-16 "a cell script must name the cell of its schematic" -body {
    set ::dulvar::layout::schematic_path [file join $cases pair.cdl]
    ::dulvar::layout::frame other
} -returnCodes error -match glob -result {*pair.cdl holds pair, not other}

test layout-17 "snapping never shortens a distance" -body {
    list [::dulvar::layout::_snap 0.43] [::dulvar::layout::_snap 0.4301]
} -result {0.43 0.435}

test layout-18 "a cell with devices cannot give its own site count" -body {
    start inv
    ::dulvar::layout::sites 3
} -returnCodes error -result {inv has devices, so its columns set its width}

test layout-19 "a pfet exactly at its strip takes one finger" -body {
    inverter_at 1.25 0.72 wide
    dict keys [::dulvar::layout::columns [inverter]]
} -result {vdd a y}

test layout-20 "a pfet 0.01 um past its strip takes two equal fingers, and so does its nfet" -body {
    inverter_at 1.26 0.72 wide
    set columns [::dulvar::layout::columns [inverter]]
    list [dict keys $columns] [dict get $columns a wp] [dict get $columns a.2 wp] [dict get $columns a.2 wn]
} -result {{vdd a y a.2 vdd.2} 0.63 0.63 0.36}

test layout-21 "fingers are joined by a poly bar across the band" -body {
    inverter_at 1.26 0.72 wide
    set columns [::dulvar::layout::columns [inverter]]
    set x1 [expr {[dict get $columns a x] - 0.075}]
    set x2 [expr {[dict get $columns a.2 x] + 0.075}]
    llength [lsearch -all -inline -regexp $::painted "^poly [format %.3f $x1] \\S+ [format %.3f $x2] "]
} -result 1

test layout-21a "a contact copied between fingers keeps the least spacing and every contact, not the first one's margin and limit" -body {
    inverter_at 2.60 1.20 wider
    set columns [::dulvar::layout::columns [list {contact vdd rail rail -right 0.3 -most 1} {gate a MP0 MN0} {contact y net net}]]
    set contacts [lmap shape $::painted {expr {[lindex $shape 0] eq "pdc" ? [format %.3f [lindex $shape 1]] : [continue]}}]
    list [dict keys $columns] [format %.3f [expr {[dict get $columns a x] - [dict get $columns vdd x]}]] \
        [format %.3f [expr {[dict get $columns a.3 x] - [dict get $columns vdd.2 x]}]] \
        [llength [lsearch -all $contacts [format %.3f [expr {[dict get $columns vdd x] - 0.085}]]]] \
        [llength [lsearch -all $contacts [format %.3f [expr {[dict get $columns vdd.2 x] - 0.085}]]]]
} -result {{vdd a y a.2 vdd.2 a.3 y.3} 0.300 0.215 1 2}

test layout-22 "an even finger count inside a run fails" -body {
    inverter_at 1.26 0.72 wide
    ::dulvar::layout::columns [list {contact y net net -pnet Y -nnet Y} {gate a MP0 MN0} {contact vdd rail rail} \
        {gate b MP0 MN0} {contact z net net}]
} -returnCodes error -result {a takes 2 fingers inside a run; an even count must end its run}

test layout-23 "a stacked device whose range runs past its strip fails" -body {
    start nand nand_over
    ::dulvar::layout::columns {{contact c0 rail net} {gate a MP0 MN0} {contact c1 net open}
        {gate b MP1 MN1} {contact c2 rail rail}}
} -returnCodes error -result {MN1 is in a series stack, so its range must stop at its 1.09 um strip limit, yet it reaches 1.1 um}

test layout-23b "a pfet on the gate of a stacked nfet whose range runs past its strip fails" -body {
    start nand nand_pover
    ::dulvar::layout::columns {{contact c0 rail net} {gate a MP0 MN0} {contact c1 net open}
        {gate b MP1 MN1} {contact c2 rail rail}}
} -returnCodes error -result {MP1 shares its gate with a device in a series stack, so its range must stop at its 1.25 um strip limit, yet it reaches 1.26 um}

test layout-24 "ranges whose finger counts cannot match fail" -body {
    inverter_at 1.00 0.65 inv_fingers
    ::dulvar::layout::columns [inverter]
} -returnCodes error -match glob -result {MN0 at its least width of 0.36 um would take 2 fingers*}

test layout-25 "a contact whose net no device fixes fails" -body {
    start gate
    ::dulvar::layout::columns {{contact a net net} {gate t MP0 MN0 split} {contact b net net}}
} -returnCodes error -result {contact a: no device fixes its p net; give it with -pnet}

test layout-26 "naming the nets of such a contact draws it" -body {
    start gate
    set columns [::dulvar::layout::columns {{contact a net net -pnet A -nnet A} {gate t MP0 MN0 split} {contact b net net}}]
    list [dict get $columns b pnet] [dict get $columns b nnet]
} -result {B B}

test layout-27 "a rail contact where the device needs a signal fails" -body {
    start inv
    ::dulvar::layout::columns {{contact vdd rail rail} {gate a MP0 MN0} {contact y rail net}}
} -returnCodes error -result {MP0 lies between contacts on VPWR and VPWR, yet joins VPWR and Y}

test layout-27b "a signal contact that would carry a rail fails" -body {
    start pair
    ::dulvar::layout::columns {{contact y net net} {gate a MP0 MN0} {contact z net net -pnet VPWR -nnet VGND}
        {gate b MP1 MN1} {contact w net net}}
} -returnCodes error -result {contact z: a net contact on the p strip cannot carry VPWR}

test layout-28 "an open contact on a net of more than two devices fails" -body {
    start nand
    ::dulvar::layout::columns {{contact c0 rail net} {gate a MP0 MN0} {contact c1 open open}
        {gate b MP1 MN1} {contact c2 rail rail}}
} -returnCodes error -result {contact c1: Y is left open, yet it reaches more than two devices or a port}

test layout-28b "an open contact on an inner net of three devices fails" -body {
    start shared
    ::dulvar::layout::columns {{contact c0 rail net} {gate a MP0 MN0} {contact c1 net open}
        {gate b MP1 MN1} {contact c2 rail rail}}
} -returnCodes error -result {contact c1: s is left open, yet it reaches more than two devices or a port}

test layout-29 "a contact between two devices that share no net fails" -body {
    start pair
    ::dulvar::layout::columns {{contact vdd rail rail} {gate a MP0 MN0} {contact y net net}
        {gate b MP1 MN1} {contact z net net -pnet Z -nnet Z}}
} -returnCodes error -result {MP1 lies between contacts on Y and Z, yet joins VPWR and Z}

test layout-30 "runs of the widths file that do not follow the strips fail" -body {
    start pair pair_swapped
    ::dulvar::layout::columns {{contact y net net} {gate a MP0 MN0} {contact vdd rail rail}
        {gate b MP1 MN1} {contact z net net}}
} -returnCodes error -match glob -result {pair: the runs of the widths file (MP1 MP0; MN0 MN1) do not follow the strips*}

test layout-31 "positions places the columns and paints nothing" -body {
    start inv
    set placed [::dulvar::layout::positions [inverter]]
    list [places $placed] [llength $::painted] [dict size $::dulvar::layout::columns]
} -result {{0.260 0.475 0.690} 0 0}

test layout-32 "the strip edges take the highest n and the lowest p diffusion, in both orders" -body {
    start inv
    ::dulvar::layout::rect ndiff 0.0 0.235 0.3 0.655
    ::dulvar::layout::rect ndiff 0.3 0.235 0.6 0.885
    ::dulvar::layout::rect pdiff 0.0 2.095 0.3 3.095
    ::dulvar::layout::rect pdiff 0.3 2.675 0.6 3.095
    set first [list [::dulvar::layout::n_edge 0.1 0.5] [::dulvar::layout::p_edge 0.1 0.5]]
    start inv
    ::dulvar::layout::rect ndiff 0.3 0.235 0.6 0.885
    ::dulvar::layout::rect ndiff 0.0 0.235 0.3 0.655
    ::dulvar::layout::rect pdiff 0.3 2.675 0.6 3.095
    ::dulvar::layout::rect pdiff 0.0 2.095 0.3 3.095
    list $first [list [::dulvar::layout::n_edge 0.1 0.5] [::dulvar::layout::p_edge 0.1 0.5]] \
        [::dulvar::layout::n_edge 0.0 0.29]
} -result {{0.885 2.095} {0.885 2.095} 0.655}

test layout-33 "a poly contact keeps its spacing to both diffusions" -body {
    start inv
    ::dulvar::layout::rect ndiff 0.0 0.235 0.3 0.655
    ::dulvar::layout::rect pdiff 0.0 2.675 0.3 3.095
    list [format %.3f [::dulvar::layout::contact_low 0.2]] [format %.3f [::dulvar::layout::contact_high 0.2]] \
        [format %.3f [::dulvar::layout::contact_low 0.58]]
} -result {0.930 2.355 0.510}

test layout-33a "a poly contact beside a gate stands off so that its li1 clears the next contact's, on either side" -body {
    start inv
    ::dulvar::layout::columns [inverter]
    list [format %.3f [::dulvar::layout::beside a left]] [format %.3f [::dulvar::layout::beside a right]] \
        [format %.3f [expr {[dict get $::dulvar::layout::columns y x] - 0.085 - ([::dulvar::layout::beside a left] + 0.085)}]] \
        [catch {::dulvar::layout::beside a above} message] $message
} -result {0.350 0.600 0.170 1 {side 'above' is neither left nor right}}

test layout-34 "a band too narrow for what it must hold stops the build" -body {
    start inv
    ::dulvar::layout::fits "the input contact" 1.51 1.505
} -returnCodes error -result {inv: the input contact needs y >= 1.510 um but y <= 1.505 um}

# a net's li1 at x, and li1 of another net above and below, so that the
# pin has room on exactly two met1 tracks
proc hemmed {x} {
    start inv
    ::dulvar::layout::li A $x 1.2 $x 1.75
    ::dulvar::layout::li Y 0.24 0.3 0.24 0.87
    ::dulvar::layout::li Y 0.24 2.2 0.24 3.0
    ::dulvar::layout::li Y 0.72 0.3 0.72 3.0
}

test layout-35 "a pin goes on the nearest met2 track, below the middle" -body {
    hemmed 0.39
    ::dulvar::layout::pin A 0.39
} -result 0.24

test layout-36 "a pin goes on the nearest met2 track, above the middle" -body {
    start inv
    ::dulvar::layout::li A 0.57 1.2 0.57 1.75
    ::dulvar::layout::li Y 0.24 0.3 0.24 3.0
    ::dulvar::layout::pin A 0.57
} -result 0.72

test layout-37 "a pin with two access points passes" -body {
    hemmed 0.24
    ::dulvar::layout::pin A 0.24
    list [::dulvar::layout::access_points A] [::dulvar::layout::finish]
} -result {{{0 3} {0 4}} 2}

test layout-38 "a pin left with one access point fails" -body {
    hemmed 0.24
    ::dulvar::layout::pin A 0.24
    ::dulvar::layout::m1 Y 0.2 [::dulvar::layout::track_y 4] 0.76 [::dulvar::layout::track_y 4]
    ::dulvar::layout::finish
} -returnCodes error -result {inv: pin A has 1 on-grid access point, fewer than two}

test layout-38b "met1 exactly at the met1 spacing from an access pad leaves the point" -body {
    hemmed 0.24
    ::dulvar::layout::pin A 0.24
    ::dulvar::layout::m1 Y 0.2 1.99 0.76 1.99
    ::dulvar::layout::access_points A
} -result {{0 3} {0 4}}

test layout-38c "met1 5 nm inside the met1 spacing from an access pad takes the point" -body {
    hemmed 0.24
    ::dulvar::layout::pin A 0.24
    ::dulvar::layout::m1 Y 0.2 1.985 0.76 1.985
    ::dulvar::layout::access_points A
} -result {{0 3}}

test layout-39 "a pin with no room for two access points fails" -body {
    hemmed 0.24
    ::dulvar::layout::m1 Y 0.2 [::dulvar::layout::track_y 4] 0.76 [::dulvar::layout::track_y 4]
    ::dulvar::layout::pin A 0.24
} -returnCodes error -match glob -result {inv: no met2 track near x = 0.240 um has room for pin A*}

test layout-40 "a pin beside its net, closer than the li1 spacing, is joined over their common height" -body {
    start inv
    ::dulvar::layout::li A 0.45 0.5 0.45 2.5
    ::dulvar::layout::pin A 0.45
    lindex $::painted end
} -result {locali 0.240 0.840 0.450 2.120}

# a net whose nearest tracks are blocked, with a strap of its own below
# the track that a joint to a farther track takes
proc strapped {y} {
    start inv
    ::dulvar::layout::li A 1.18 0.6 1.18 2.6
    ::dulvar::layout::li A 1.18 $y 1.7 $y
    ::dulvar::layout::li Y 0.90 0.3 0.90 3.0
}

test layout-40a "a joint to a farther track may run at the li1 spacing from its own net's strap" -body {
    strapped 1.325
    ::dulvar::layout::pin A 1.18
} -result 1.68

test layout-40b "a joint 5 nm inside the li1 spacing from its own net's strap takes no track" -body {
    strapped 1.33
    ::dulvar::layout::pin A 1.18
} -returnCodes error -match glob -result {inv: no met2 track near x = 1.180 um has room for pin A*}

test layout-41 "a pin with no li1 of its net at x fails" -body {
    start inv
    ::dulvar::layout::pin A 0.45
} -returnCodes error -result {inv: no li1 of A at x = 0.450 um to hang its pin on}

test layout-42 "a nitride cut over a group of contacts goes out as a mask hint" -body {
    start inv
    ::dulvar::layout::columns [inverter]
    ::dulvar::layout::cut 0.5 1.0 1.2 2.0
    ::dulvar::layout::finish
    dict get $::properties MASKHINTS_NPC
} -result {100 200 240 400}

test layout-43 "a shape inside the left side's margin fails" -body {
    start inv
    ::dulvar::layout::columns [inverter]
    ::dulvar::layout::li Y 0.05 1.0 0.3 1.0
    ::dulvar::layout::finish
} -returnCodes error -match glob -result {inv: locali at x = -0.035 um lies within 0.085 um of the left side}

test layout-43b "a cell of given sites whose shape enters the right side's margin fails" -body {
    set ::dulvar::layout::schematic_path [file join $root cells dulvar_fill_1 dulvar_fill_1.cdl]
    ::dulvar::layout::frame dulvar_fill_1
    ::dulvar::layout::sites 1
    ::dulvar::layout::li VGND 0.24 1.0 0.34 1.0
    ::dulvar::layout::finish
} -returnCodes error -result {dulvar_fill_1: locali at x = 0.425 um lies within 0.085 um of the right side}

# every cell's script draws at its shipped widths
proc draw {cell} {
    set ::painted {}
    set ::dulvar::layout::schematic_path [file join $::root cells $cell $cell.cdl]
    set ::dulvar::layout::widths_path [file join $::root cells $cell $cell.widths]
    namespace delete ::dulvar::cell
    namespace eval ::dulvar::cell { namespace path ::dulvar::layout }
    namespace eval ::dulvar::cell [list source [file join $::root cells $cell $cell.tcl]]
    return [::dulvar::layout::finish]
}
namespace eval ::dulvar::cell {}

test layout-44 "every cell draws at its shipped widths, the latch in nine sites, the driver in six and the clock gate in eleven" -body {
    lmap cell {dulvar_inv_1 dulvar_inv_2 dulvar_buf_4 dulvar_tie_1 dulvar_tap_1 dulvar_fill_1 dulvar_fill_2 dulvar_fill_4
               dulvar_latch_1 dulvar_tbufn_1 dulvar_icg_1} {draw $cell}
} -result {2 3 6 3 1 1 2 4 9 6 11}

test layout-45 "outputs and inputs take their directions from the devices" -body {
    set directions {}
    foreach {cell nets} {dulvar_latch_1 {D GATE Q} dulvar_inv_1 {A Y} dulvar_tbufn_1 {A TE_B Z} dulvar_icg_1 {CLK GATE GCLK}
                         dulvar_buf_4 {A X} dulvar_tie_1 {HI LO}} {
        set ::dulvar::layout::schematic [::dulvar::cdl::read [file join $root cells $cell $cell.cdl]]
        foreach net $nets {
            lappend directions $net [::dulvar::layout::direction $net]
        }
    }
    set directions
} -result {D input GATE input Q output A input Y output A input TE_B input Z output CLK input GATE input GCLK output\
    A input X output HI output LO output}

proc merge {args} {
    return [exec tclsh [file join $::root scripts merge_lef.tcl] {*}$args 2>@1]
}
set output [makeFile {} merged.lef]

test merge-1 "merged macros follow one header and end the library" -body {
    merge $output [file join $cases cell_b.lef] [file join $cases cell_a.lef]
    set handle [open $output]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [string match "# Generated*" [lindex $lines 0]] [lsearch -all -inline -regexp $lines {^(MACRO|END LIBRARY)}] \
        [lsearch -all -inline $lines *NOWIREEXTENSIONATPIN*]
} -result {1 {{MACRO cell_a} {MACRO cell_b} {END LIBRARY}} {}}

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
removeFile inv.cdl
cleanupTests
