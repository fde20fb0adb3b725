set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here liberty_read.tcl]

namespace eval ::dulvar::study {
    # a table holds between its points within 5% of ngspice or 2 ps
    variable share 0.05
    variable floor 2e-12
    variable quantities {cell_rise rise_transition cell_fall fall_transition}
}

proc ::dulvar::study::usage {} {
    puts stderr "usage: index_study.tcl --limits FILE --config FILE --netlists DIR --lef FILE --run DIR --lib DIR\
                 ?--arcs DIR? ?--workers N? ?--corner NAME ...? ?--out FILE? CELL ..."
    exit 2
}

proc ::dulvar::study::midpoints {values} {
    set middles {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend middles [expr {($low + $high) / 2.0}]
    }
    return $middles
}

# the interval of a sorted index that holds x
proc ::dulvar::study::_interval {index x} {
    if {[llength $index] < 2} {
        error "an index of [llength $index] points has no interval"
    }
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        set low [lindex $index $i]
        set high [lindex $index $i+1]
        if {!($high > $low)} {
            error "the index is not increasing at point $i"
        }
        if {$x >= $low && $x <= $high} {
            return [list $i [expr {($x - $low) / ($high - $low)}]]
        }
    }
    error "$x lies outside the index from [lindex $index 0] to [lindex $index end]"
}

# linear interpolation of a one-row table, bilinear of a two-axis one
proc ::dulvar::study::interpolate {first second rows x y} {
    lassign [_interval $first $x] i u
    if {![llength $second]} {
        set row [lindex $rows 0]
        return [expr {(1 - $u) * [lindex $row $i] + $u * [lindex $row $i+1]}]
    }
    lassign [_interval $second $y] j v
    set low [lindex $rows $i]
    set high [lindex $rows $i+1]
    return [expr {(1 - $u) * (1 - $v) * [lindex $low $j] + (1 - $u) * $v * [lindex $low $j+1]
                  + $u * (1 - $v) * [lindex $high $j] + $u * $v * [lindex $high $j+1]}]
}

# a table's value against ngspice's: {table ngspice miss allowed ratio}
proc ::dulvar::study::miss {table simulated} {
    variable share
    variable floor
    set allowed [expr {max($share * abs($simulated), $floor)}]
    set miss [expr {$table - $simulated}]
    return [list $table $simulated $miss $allowed [expr {abs($miss) / $allowed}]]
}

# the record whose miss is the greatest share of its allowance; a tie
# keeps the first
proc ::dulvar::study::largest {records} {
    if {![llength $records]} {
        error "no miss to pick the largest of"
    }
    set best [lindex $records 0]
    foreach record [lrange $records 1 end] {
        if {[dict get $record ratio] > [dict get $best ratio]} {
            set best $record
        }
    }
    return $best
}

# A table of the grid Liberty in seconds, with its second axis in farads
# (a load) or seconds (a constrained pin's transition): {first second rows}
proc ::dulvar::study::grid_table {library cell pin related type quantity {second_unit 1e-12}} {
    set cell_group [::dulvar::liberty::group $library cell $cell]
    set timing [::dulvar::liberty::timing [::dulvar::liberty::group $cell_group pin $pin] $related $type]
    set table [::dulvar::liberty::group $timing $quantity]
    set first [lmap value [::dulvar::liberty::index $table 1] {expr {$value * 1e-9}}]
    set second {}
    if {[::dulvar::liberty::has $table index_2]} {
        set second [lmap value [::dulvar::liberty::index $table 2] {expr {$value * $second_unit}}]
    }
    set rows [lmap row [::dulvar::liberty::values $table] {lmap value $row {expr {$value * 1e-9}}}]
    set shape [expr {[llength $second] ? [list [llength $first] [llength $second]] : [list 1 [llength $first]]}]
    if {[llength $rows] != [lindex $shape 0]} {
        error "$cell $pin from $related $quantity: [llength $rows] rows where the index has [lindex $shape 0]"
    }
    foreach row $rows {
        if {[llength $row] != [lindex $shape 1]} {
            error "$cell $pin from $related $quantity: a row of [llength $row] where the index has [lindex $shape 1]"
        }
    }
    return [list $first $second $rows]
}

# The index of a table must be the characteriser's, or the study would
# judge a table that it did not write. Points are compared to 1 ppm.
proc ::dulvar::study::same_index {written expected what} {
    if {[llength $written] != [llength $expected]} {
        error "$what: the Liberty has [llength $written] points where the characteriser has [llength $expected]"
    }
    foreach a $written b $expected {
        if {abs($a - $b) > 1e-6 * abs($b)} {
            error "$what: the Liberty's index differs from the characteriser's ($a against $b)"
        }
    }
}

# Every midpoint of one table: records with the point, the interpolated
# table value and the simulated one. simulated is row -> column -> value
# over the midpoints, a one-row table having column 0 only. The second
# axis is a load, or the data's transition of a constraint table (axis
# data).
proc ::dulvar::study::table_records {grid simulated {axis load}} {
    lassign $grid first second rows
    set slews [midpoints $first]
    set seconds [expr {[llength $second] ? [midpoints $second] : {{}}}]
    set records {}
    foreach slew $slews i [::dulvar::char::_range [llength $slews]] {
        foreach other $seconds j [::dulvar::char::_range [llength $seconds]] {
            if {![dict exists $simulated $i $j]} {
                error "no simulated value at midpoint $i,$j"
            }
            set value [interpolate $first $second $rows $slew $other]
            lassign [miss $value [dict get $simulated $i $j]] table ngspice difference allowed ratio
            set record [dict create slew $slew load "" data "" table $table ngspice $ngspice \
                            miss $difference allowed $allowed ratio $ratio]
            dict set record $axis $other
            lappend records $record
        }
    }
    return $records
}

proc ::dulvar::study::_show {record} {
    set text [format "%+.2f ps (%+.1f%%) at %.4g ps" [expr {[dict get $record miss] * 1e12}] \
                  [expr {100.0 * [dict get $record miss] / abs([dict get $record ngspice])}] \
                  [expr {[dict get $record slew] * 1e12}]]
    if {[dict get $record load] ne ""} {
        append text [format ", %.4g fF" [expr {[dict get $record load] * 1e15}]]
    }
    if {[dict get $record data] ne ""} {
        append text [format ", data %.4g ps" [expr {[dict get $record data] * 1e12}]]
    }
    append text [format ": table %.2f ps, ngspice %.2f ps, allowed %.2f ps" \
                     [expr {[dict get $record table] * 1e12}] [expr {[dict get $record ngspice] * 1e12}] \
                     [expr {[dict get $record allowed] * 1e12}]]
    return $text
}

# simulated values keyed by `prefix` and then their row and column, row ->
# column -> value; a one-row table's values, keyed by row alone, take
# column 0
proc ::dulvar::study::_simulated {results prefix} {
    set simulated [dict create]
    set count [llength $prefix]
    dict for {key value} $results {
        if {[lrange $key 0 $count-1] eq $prefix} {
            set column [expr {[llength $key] > $count + 1 ? [lindex $key $count+1] : 0}]
            dict set simulated [lindex $key $count] $column $value
        }
    }
    return $simulated
}

# Judges every delay and transition table of each cell at one corner
# against its midpoints; slews and loads are the characteriser's grid (a
# drive-1 cell's loads). Returns {table name} -> its records.
proc ::dulvar::study::judge {library descriptions results slews loads} {
    variable quantities
    set judged [dict create]
    foreach description $descriptions {
        set cell [dict get $description name]
        set own [::dulvar::char::cell_results $results $cell]
        set number 0
        foreach arc [dict get $description arcs] {
            set type [dict get $arc type]
            set one_row [expr {$type eq "three_state_disable"}]
            foreach quantity [expr {$one_row ? {cell_rise cell_fall} : $quantities}] {
                set name "$cell [dict get $arc from]-[dict get $arc to] $type $quantity"
                set grid [grid_table $library $cell [dict get $arc to] [dict get $arc from] $type $quantity]
                same_index [lindex $grid 0] $slews "$name, slews"
                if {!$one_row} {
                    set drive [dict get $description drive]
                    same_index [lindex $grid 1] [lmap load $loads {expr {$load * $drive}}] "$name, loads"
                }
                dict set judged $name [table_records $grid [_simulated $own [list arc $number $quantity]]]
            }
            incr number
        }
    }
    return $judged
}

# Judges every setup and hold table and every pulse row of each cell at
# one corner against its midpoints; related and data are the
# characteriser's indices of the related and the data pin. A pulse row is
# the greater of writing 1 and writing 0, as the characteriser writes it.
# Returns {table name} -> its records.
proc ::dulvar::study::judge_constraints {library descriptions results related data} {
    set judged [dict create]
    foreach description $descriptions {
        set cell [dict get $description name]
        set own [::dulvar::char::cell_results $results $cell]
        foreach constraint [dict get $description constraints] {
            set pin [dict get $constraint pin]
            set related_pin [dict get $constraint related]
            foreach kind {setup hold} {
                set type ${kind}_[dict get $constraint edge]
                foreach edge {rise fall} {
                    set name "$cell $related_pin-$pin $type ${edge}_constraint"
                    set grid [grid_table $library $cell $pin $related_pin $type ${edge}_constraint 1e-9]
                    same_index [lindex $grid 0] $related "$name, related slews"
                    same_index [lindex $grid 1] $data "$name, data slews"
                    dict set judged $name [table_records $grid [_simulated $own [list $kind $edge]] data]
                }
            }
        }
        foreach pulse [dict get $description pulses] {
            set pin [dict get $pulse pin]
            set name "$cell $pin min_pulse_width rise_constraint"
            set grid [grid_table $library $cell $pin $pin min_pulse_width rise_constraint]
            same_index [lindex $grid 0] $related "$name, slews"
            set simulated [dict create]
            for {set row 0} {$row < [llength $related] - 1} {incr row} {
                dict set simulated $row 0 [::dulvar::char::liberty::pulse_width $own $row]
            }
            dict set judged $name [table_records $grid $simulated]
        }
    }
    return $judged
}

proc ::dulvar::study::main {argv} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {::dulvar::char::options $argv \
                    {--limits --config --netlists --lef --run --lib --arcs --workers --corner --out} \
                    [dict create --workers [exec nproc] --corner {} --arcs [file join $root cells] --out ""] \
                    {--limits --config --netlists --lef --run --lib}} parsed]} {
        puts stderr "index_study.tcl: $parsed"
        usage
    }
    lassign $parsed options cells
    set workers [::dulvar::char::_count $options --workers]
    set run [::dulvar::char::prepare $options $cells]
    set descriptions [lmap cell [dict get $run simulated] {dict get $cell description}]

    set libraries [dict create]
    foreach corner [dict get $run corners] {
        set name [dict get $corner name]
        dict set libraries $name [::dulvar::liberty::read [file join [dict get $options --lib] dulvar_$name.lib]]
    }

    # Delay, enable and constraint tables and pulse rows run at the
    # midpoints of every axis. Disable tables have no load axis and are
    # taken at the least load of the grid, so they run apart with the
    # grid's loads.
    set grid_slews $::dulvar::char::slews
    set grid_loads $::dulvar::char::loads
    set grid_related $::dulvar::char::related_slews
    set grid_data $::dulvar::char::data_slews
    set ::dulvar::char::slews [midpoints $grid_slews]
    set ::dulvar::char::loads [midpoints $grid_loads]
    set ::dulvar::char::related_slews [midpoints $grid_related]
    set ::dulvar::char::data_slews [midpoints $grid_data]
    set folder [dict get $options --run]
    set tables [::dulvar::char::pool $run $folder $workers \
                    {apply {task {expr {[lindex $task 0] in {table enable constraint pulse}}}}}]
    set ::dulvar::char::loads $grid_loads
    set ::dulvar::char::related_slews $grid_related
    set ::dulvar::char::data_slews $grid_data
    set disables [::dulvar::char::pool $run $folder $workers {apply {task {expr {[lindex $task 0] eq "disable"}}}}]

    set lines {}
    set rows [list "corner,table,slew_ps,load_ff,data_slew_ps,table_ps,ngspice_ps,miss_ps,allowed_ps"]
    set past 0
    foreach corner [dict get $run corners] {
        set name [dict get $corner name]
        set results [dict merge [dict get $tables $name] [dict get $disables $name]]
        set judged [dict merge \
                        [judge [dict get $libraries $name] $descriptions $results $grid_slews $grid_loads] \
                        [judge_constraints [dict get $libraries $name] $descriptions $results $grid_related $grid_data]]
        set worst {}
        dict for {table records} $judged {
            set largest [largest $records]
            lappend worst [dict merge $largest [dict create table_name $table]]
            set count 0
            foreach record $records {
                incr count [expr {[dict get $record ratio] > 1}]
            }
            incr past $count
            lappend lines "$name $table: [llength $records] midpoints, $count past, largest [_show $largest]"
            foreach record $records {
                lappend rows [format "%s,%s,%.4f,%s,%s,%.3f,%.3f,%.3f,%.3f" $name $table \
                    [expr {[dict get $record slew] * 1e12}] \
                    [expr {[dict get $record load] eq "" ? "" : [format %.4f [expr {[dict get $record load] * 1e15}]]}] \
                    [expr {[dict get $record data] eq "" ? "" : [format %.4f [expr {[dict get $record data] * 1e12}]]}] \
                    [expr {[dict get $record table] * 1e12}] [expr {[dict get $record ngspice] * 1e12}] \
                    [expr {[dict get $record miss] * 1e12}] [expr {[dict get $record allowed] * 1e12}]]
            }
        }
        set record [largest $worst]
        lappend lines "$name largest: [dict get $record table_name] [_show $record]"
    }
    puts [join $lines \n]
    if {[dict get $options --out] ne ""} {
        set handle [open [dict get $options --out] w]
        puts $handle [join $rows \n]
        close $handle
    }
    puts "$past midpoints past 5% or 2 ps, $::dulvar::char::runs transient runs"
    return [expr {$past > 0}]
}

if {[info script] eq $::argv0} {
    ::dulvar::char::script "index study" ::dulvar::study::main $argv
}
