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

# constraint tables and a pulse row on planes in the two transitions
proc constraint_plane {related data} {
    expr {50e-12 + 0.2 * $related - 0.1 * $data}
}

proc pulse_plane {related} {
    expr {100e-12 + 0.3 * $related}
}

# a latch whose setup and hold tables and pulse row follow the planes, on
# the characteriser's indices or on others
proc constraint_library {{related ""} {data ""}} {
    if {$related eq ""} {
        set related $::dulvar::char::related_slews
    }
    if {$data eq ""} {
        set data $::dulvar::char::data_slews
    }
    set related_index [join [lmap slew $related {format %.7f [expr {$slew * 1e9}]}] ", "]
    set data_index [join [lmap slew $data {format %.7f [expr {$slew * 1e9}]}] ", "]
    set rows [lmap first $related {
        string cat \" [join [lmap second $data {format %.7f [expr {[constraint_plane $first $second] * 1e9}]}] ", "] \"
    }]
    set row [join [lmap first $related {format %.7f [expr {[pulse_plane $first] * 1e9}]}] ", "]
    set lines [list "library (case) \{" "cell (\"dulvar_latch_1\") \{" "pin (\"D\") \{"]
    foreach type {setup_falling hold_falling} {
        lappend lines "timing () \{" "related_pin : \"GATE\";" "timing_type : $type;"
        foreach edge {rise fall} {
            lappend lines "${edge}_constraint (\"constraint_template\") \{" "index_1 (\"$related_index\");" \
                "index_2 (\"$data_index\");" "values ([join $rows ", "]);" "\}"
        }
        lappend lines "\}"
    }
    lappend lines "\}" "pin (\"GATE\") \{" "timing () \{" "related_pin : \"GATE\";" "timing_type : min_pulse_width;" \
        "rise_constraint (\"pulse_template\") \{" "index_1 (\"$related_index\");" "values (\"$row\");" "\}" "\}" "\}" "\}" "\}"
    return [::dulvar::liberty::parse [join $lines \n] case]
}

# simulated midpoints on the planes; a pulse is written at its plane's
# width for one value and `lesser` below it for the other, the value `low`
set latch [::dulvar::char::describe [file join $root cells dulvar_latch_1 dulvar_latch_1.arcs.tcl] dulvar_latch_1]

proc constraint_midpoints {changes {low 0} {lesser 30e-12}} {
    set results [dict create]
    set related_slews [::dulvar::study::midpoints $::dulvar::char::related_slews]
    set data_slews [::dulvar::study::midpoints $::dulvar::char::data_slews]
    foreach related $related_slews row [::dulvar::char::_range [llength $related_slews]] {
        foreach data $data_slews column [::dulvar::char::_range [llength $data_slews]] {
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    dict set results [list dulvar_latch_1 $kind $edge $row $column] [constraint_plane $related $data]
                }
            }
        }
        dict set results [list dulvar_latch_1 pulse [expr {1 - $low}] $row] [pulse_plane $related]
        dict set results [list dulvar_latch_1 pulse $low $row] [expr {[pulse_plane $related] - $lesser}]
    }
    foreach {key value} $changes {
        if {$value eq ""} {
            dict unset results $key
        } else {
            dict set results $key $value
        }
    }
    return $results
}

proc judged_constraints {library results} {
    ::dulvar::study::judge_constraints $library [list $::latch] $results $::dulvar::char::related_slews \
        $::dulvar::char::data_slews
}

# the tables past their allowance, each with its largest miss in percent
# or in ps
proc past {judged {unit %}} {
    set tables {}
    dict for {table records} $judged {
        set record [::dulvar::study::largest $records]
        if {[dict get $record ratio] > 1} {
            set miss [dict get $record miss]
            lappend tables $table [format %.1f [expr {$unit eq "%" ? 100.0 * $miss / [dict get $record ngspice] : $miss * 1e12}]]
        }
    }
    return $tables
}

test study-14 "constraint tables and a pulse row that hold their planes have no miss, and a setup midpoint moved 6% is found in its table" -body {
    set library [constraint_library]
    set clean [judged_constraints $library [constraint_midpoints {}]]
    set key {dulvar_latch_1 setup fall 0 0}
    set moved [expr {[dict get [constraint_midpoints {}] $key] * 1.06}]
    list [dict size $clean] [past $clean] [past [judged_constraints $library [constraint_midpoints [list $key $moved]]]]
} -result {5 {} {{dulvar_latch_1 GATE-D setup_falling fall_constraint} -5.7}}

test study-15 "a pulse row is judged at the greater of writing 1 and writing 0, whichever value it is" -body {
    set library [constraint_library]
    list [past [judged_constraints $library [constraint_midpoints {} 0]]] \
        [past [judged_constraints $library [constraint_midpoints {} 1]]] \
        [past [judged_constraints $library [constraint_midpoints {} 0 -30e-12]] ps]
} -result {{} {} {{dulvar_latch_1 GATE min_pulse_width rise_constraint} -30.0}}

test study-16 "a constraint midpoint that was not simulated, and a pulse midpoint with one written value, fail" -body {
    set library [constraint_library]
    list [catch {judged_constraints $library [constraint_midpoints {{dulvar_latch_1 hold rise 0 0} ""}]} message] $message \
        [catch {judged_constraints $library [constraint_midpoints {{dulvar_latch_1 pulse 0 0} ""}]} message] $message
} -result {1 {no simulated value at midpoint 0,0} 1 {no result for pulse 0 0}}

test study-17 "constraint tables written on another index of either pin fail" -body {
    set related $::dulvar::char::related_slews
    set data $::dulvar::char::data_slews
    list [catch {judged_constraints [constraint_library [lreplace $related 1 1 [expr {[lindex $related 1] * 1.5}]]] \
                     [constraint_midpoints {}]} message] $message \
        [catch {judged_constraints [constraint_library $related [lrange $data 1 end]] [constraint_midpoints {}]} message] $message
} -match glob -result {1 {dulvar_latch_1 GATE-D setup_falling rise_constraint, related slews: the Liberty's index differs from the characteriser's (*)} 1 {dulvar_latch_1 GATE-D setup_falling rise_constraint, data slews: the Liberty has * points where the characteriser has *}}

test study-18 "on a related index of three points and a data index of four, tables that hold their planes have no miss" -body {
    set saved [list $::dulvar::char::related_slews $::dulvar::char::data_slews]
    set ::dulvar::char::related_slews {0.01e-9 0.3e-9 1.5e-9}
    set ::dulvar::char::data_slews {0.01e-9 0.2e-9 0.7e-9 1.5e-9}
    set failed [catch {
        set judged [judged_constraints [constraint_library] [constraint_midpoints {}]]
        set counts [lmap table [lsort [dict keys $judged]] {llength [dict get $judged $table]}]
        set found [list $counts [past $judged]]
    } message]
    lassign $saved ::dulvar::char::related_slews ::dulvar::char::data_slews
    if {$failed} {
        error $message
    }
    set found
} -result {{2 6 6 6 6} {}}

# One setup or hold point of a cell's extracted netlist, searched by the
# characteriser over its full bracket at one pair of transitions (s)
proc searched_constraint {corner_name cell kind edge related_slew data_slew} {
    set netlists [file join $::root build extracted]
    if {![file readable [file join $netlists $cell.spice]]} {
        error "no extracted netlist of $cell: build it with make extract"
    }
    set options [dict create --limits [file join $::root signoff dulvar.limits.toml] \
                     --config [file join $::root signoff dulvar.toml] --netlists $netlists \
                     --lef [file join $::root lef dulvar.lef] --arcs [file join $::root cells] --corner $corner_name]
    set run [::dulvar::char::prepare $options [list $cell]]
    set corner [lindex [dict get $run corners] 0]
    set simulated [lindex [dict get $run simulated] 0]
    lassign [::dulvar::char::bench::deck $corner [dict get $run models] [dict get $run spice_options] \
                 [list $simulated]] deck idle
    set id [::dulvar::char::spice::start [makeDirectory search_$corner_name] $deck]
    ::dulvar::char::spice::assume $id $idle
    set saved [list $::dulvar::char::related_slews $::dulvar::char::data_slews]
    set ::dulvar::char::related_slews [list $related_slew]
    set ::dulvar::char::data_slews [list $data_slew]
    set failed [catch {
        set sim [list ::dulvar::char::_simulate $id $idle [::dulvar::char::step_options [list constraint $kind $edge]]]
        lassign [::dulvar::char::constraint_point $sim $corner 1 [dict get $simulated description] $kind $edge 0 0] value
    } message]
    lassign $saved ::dulvar::char::related_slews ::dulvar::char::data_slews
    ::dulvar::char::spice::stop $id
    if {$failed} {
        error $message
    }
    return $value
}

# the committed table between its grid points against a search there
proc constraint_between {corner_name cell pin related type edge related_slew data_slew} {
    set library [::dulvar::liberty::read [file join $::root lib dulvar_$corner_name.lib]]
    set grid [::dulvar::study::grid_table $library $cell $pin $related $type ${edge}_constraint 1e-9]
    set table [::dulvar::study::interpolate {*}$grid $related_slew $data_slew]
    set kind [lindex [split $type _] 0]
    set searched [searched_constraint $corner_name $cell $kind $edge $related_slew $data_slew]
    lassign [::dulvar::study::miss $table $searched] table ngspice difference allowed ratio
    if {$ratio <= 1} {
        return held
    }
    format "table %.1f ps, ngspice %.1f ps, allowed %.1f ps" \
        [expr {$table * 1e12}] [expr {$ngspice * 1e12}] [expr {$allowed * 1e12}]
}

test study-13 "the latch's setup for a falling D holds the committed table at 0.255 ns on both axes, at ss_n40C_1v60" -body {
    constraint_between ss_n40C_1v60 dulvar_latch_1 D GATE setup_falling fall 0.255e-9 0.255e-9
} -result held

cleanupTests
