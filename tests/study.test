package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char index_study.tcl]
set cases [file join $root tests cases study]
set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
set inverter [::dulvar::char::describe [file join $root cells dulvar_inv_1 dulvar_inv_1.arcs.tcl] dulvar_inv_1]

# a plane in slew and load, which bilinear interpolation gives exactly
proc plane {slew load} {
    expr {20e-12 + 0.3 * $slew + 2e3 * $load}
}

# an inverter whose delay and transition tables follow the plane
proc plane_library {name} {
    set results [dict create {leakage A} 1e-9 {leakage !A} 2e-9 \
        {pin A rise_capacitance} 2e-15 {pin A fall_capacitance} 2e-15]
    foreach slew $::dulvar::char::slews row [::dulvar::char::_range [llength $::dulvar::char::slews]] {
        dict set results [list pin A rise_power $row] 1e-15
        dict set results [list pin A fall_power $row] 1e-15
        set loads [::dulvar::char::loads_of $::inverter]
        foreach load $loads column [::dulvar::char::_range [llength $loads]] {
            foreach quantity {cell_rise rise_transition cell_fall fall_transition} {
                dict set results [list arc 0 $quantity $row $column] [plane $slew $load]
            }
            foreach quantity {rise_power fall_power} {
                dict set results [list arc 0 $quantity $row $column] 1e-15
            }
        }
    }
    set path [file join [makeDirectory study] $name.lib]
    ::dulvar::char::liberty::write $path $::corner [list [list $::inverter 3.1968 $results]]
    return [::dulvar::liberty::read $path]
}

# simulated midpoints on the plane, keyed as the characteriser keys them
proc plane_midpoints {changes} {
    set results [dict create]
    set slews [::dulvar::study::midpoints $::dulvar::char::slews]
    set loads [::dulvar::study::midpoints [::dulvar::char::loads_of $::inverter]]
    foreach slew $slews row [::dulvar::char::_range [llength $slews]] {
        foreach load $loads column [::dulvar::char::_range [llength $loads]] {
            foreach quantity {cell_rise rise_transition cell_fall fall_transition} {
                dict set results [list dulvar_inv_1 arc 0 $quantity $row $column] [plane $slew $load]
            }
        }
    }
    foreach {key value} $changes {
        dict set results $key $value
    }
    return $results
}

proc judged {library results} {
    ::dulvar::study::judge $library [list $::inverter] $results $::dulvar::char::slews $::dulvar::char::loads
}

test study-1 "bilinear interpolation is exact on a plane, at a midpoint and off it" -body {
    set first {1.0 2.0 4.0}
    set second {10.0 30.0}
    set rows [lmap x $first {lmap y $second {expr {3.0 + 2.0 * $x - 0.5 * $y + 0.25 * $x * $y}}}]
    lmap point {{1.5 20.0} {3.0 12.0} {4.0 30.0} {1.0 10.0}} {
        lassign $point x y
        format %.9g [expr {[::dulvar::study::interpolate $first $second $rows $x $y] - (3.0 + 2.0 * $x - 0.5 * $y + 0.25 * $x * $y)}]
    }
} -result {0 0 0 0}

test study-2 "a one-row table is interpolated along its one axis" -body {
    ::dulvar::study::interpolate {1.0 3.0} {} {{10.0 20.0}} 2.5 ""
} -result 17.5

test study-3 "a point outside the index and an index that does not increase fail" -body {
    list [catch {::dulvar::study::interpolate {1.0 2.0} {} {{1 2}} 2.5 ""} message] $message \
        [catch {::dulvar::study::interpolate {1.0 1.0 2.0} {} {{1 2 3}} 1.5 ""} message] $message
} -result {1 {2.5 lies outside the index from 1.0 to 2.0} 1 {the index is not increasing at point 0}}

test study-4 "a miss just past 5% is past, one just within is not, both above and below" -body {
    lmap table {105.01e-12 104.99e-12 94.99e-12 95.01e-12} {
        expr {[lindex [::dulvar::study::miss $table 100e-12] end] > 1}
    }
} -result {1 0 1 0}

test study-5 "below 40 ps the floor of 2 ps holds, just past it is past, and a negative delay takes its size" -body {
    lmap pair {{22.01e-12 20e-12} {21.99e-12 20e-12} {-22.01e-12 -20e-12} {-18.01e-12 -20e-12}
               {-63.01e-12 -60e-12} {-62.99e-12 -60e-12}} {
        expr {[lindex [::dulvar::study::miss {*}$pair] end] > 1}
    }
} -result {1 0 1 0 1 0}

test study-6 "the largest miss of two tables is found in either order, and a tie keeps the first" -body {
    set small [dict create name small ratio 0.4]
    set large [dict create name large ratio 1.3]
    set tie [dict create name tie ratio 1.3]
    list [dict get [::dulvar::study::largest [list $small $large]] name] \
        [dict get [::dulvar::study::largest [list $large $small]] name] \
        [dict get [::dulvar::study::largest [list $large $tie]] name] \
        [catch {::dulvar::study::largest {}}]
} -result {large large large 1}

test study-7 "tables that hold the plane have no miss, and a midpoint moved 6% is found in its table" -body {
    set library [plane_library plane]
    set clean [judged $library [plane_midpoints {}]]
    set worst 0.0
    dict for {table records} $clean {
        set worst [expr {max($worst, [dict get [::dulvar::study::largest $records] ratio])}]
    }
    set key {dulvar_inv_1 arc 0 cell_fall 3 2}
    set moved [expr {[dict get [plane_midpoints {}] $key] * 1.06}]
    set found [judged $library [plane_midpoints [list $key $moved]]]
    set tables {}
    dict for {table records} $found {
        set record [::dulvar::study::largest $records]
        if {[dict get $record ratio] > 1} {
            lappend tables $table [format %.1f [expr {100.0 * [dict get $record miss] / [dict get $record ngspice]}]]
        }
    }
    list [expr {$worst < 1e-6}] [dict size $clean] $tables
} -result {1 4 {{dulvar_inv_1 A-Y combinational cell_fall} -5.7}}

test study-8 "a midpoint that was not simulated fails" -body {
    judged [plane_library plane] [dict remove [plane_midpoints {}] {dulvar_inv_1 arc 0 rise_transition 0 0}]
} -returnCodes error -result {no simulated value at midpoint 0,0}

test study-9 "a Liberty written on another index fails" -body {
    set library [plane_library plane]
    set slews $::dulvar::char::slews
    lset ::dulvar::char::slews 2 0.2e-9
    set failed [catch {judged $library [plane_midpoints {}]} message]
    set ::dulvar::char::slews $slews
    list $failed $message
} -match glob -result {1 {dulvar_inv_1 A-Y combinational cell_rise, slews: the Liberty's index differs from the characteriser's (* against 0.2e-9)}}

test study-10 "a missing Liberty, a garbled one and one without the cell's table fail" -body {
    list [catch {::dulvar::liberty::read [file join $::cases missing.lib]}] \
        [catch {::dulvar::liberty::read [file join $::cases garbled.lib]}] \
        [catch {judged [::dulvar::liberty::read [file join $::cases no_table.lib]] [plane_midpoints {}]} message] $message
} -result {1 1 1 {pin Y: 0 combinational timing groups from A}}

test study-12 "a table of one row is read along its slews, and one of two rows on a one-axis index fails" -body {
    set library [::dulvar::liberty::read [file join $::cases one_row.lib]]
    set grid [::dulvar::study::grid_table $library dulvar_tbufn_1 Z TE_B three_state_disable cell_rise]
    set records [::dulvar::study::table_records $grid {0 {0 31e-12} 1 {0 18e-12}}]
    list [lmap record $records {format %.2f [expr {[dict get $record table] * 1e12}]}] \
        [format %.2f [expr {[dict get [::dulvar::study::largest $records] ratio]}]] \
        [catch {::dulvar::study::grid_table $library dulvar_tbufn_1 Z TE_B three_state_disable cell_fall} message] $message
} -result {{25.00 20.00} 3.00 1 {dulvar_tbufn_1 Z from TE_B cell_fall: 2 rows where the index has 1}}

test study-11 "the command line needs its options and refuses an unknown one" -body {
    set command [list tclsh [file join $::root char index_study.tcl]]
    list [catch {exec {*}$command --lib x dulvar_inv_1} message] [string match *usage:* $message] \
        [catch {exec {*}$command --slews 3 dulvar_inv_1} message] [string match "*unknown option --slews*" $message]
} -result {1 1 1 1}

cleanupTests
