set here [file dirname [file normalize [info script]]]
source [file join $here liberty_read.tcl]

namespace eval ::dulvar::compare {
    # Liberty units that the figures are read in, and the units printed
    variable units {time_unit {"1ns"} capacitive_load_unit {{1 pf}} leakage_power_unit {"1nW"}}
    variable printed {time {1e3 ps} energy {1e3 fJ} power {1 nW} capacitance {1e3 fF}}
    # An entry agrees within a share of its value or within the floor of
    # its kind, in the library's units: 1 ps, 0.1 fJ, 0.01 fF and 1 pW.
    variable floors {time 1e-3 energy 1e-4 capacitance 1e-5 power 1e-3}
}

proc ::dulvar::compare::_usage {} {
    puts stderr "usage: compare.tcl OLD.lib NEW.lib ?--within PERCENT? ?--only KIND ...?"
    exit 2
}

proc ::dulvar::compare::_units {library path} {
    variable units
    foreach {name wanted} $units {
        if {![::dulvar::liberty::has $library $name]} {
            error "$path: no $name"
        }
        set value [::dulvar::liberty::attribute $library $name]
        if {[string map {\" ""} [string tolower $value]] ne [string map {\" ""} [string tolower [lindex $wanted 0]]]} {
            error "$path: $name is $value, not [string map {\" ""} [lindex $wanted 0]]"
        }
    }
}

proc ::dulvar::compare::_name {group} {
    return [lindex [dict get $group args] 0]
}

proc ::dulvar::compare::_condition {group} {
    if {[::dulvar::liberty::has $group when]} {
        return " when [::dulvar::liberty::attribute $group when]"
    }
    return ""
}

# a figure's place must be unique in its library
proc ::dulvar::compare::_add {figuresName place kind unit values index} {
    upvar 1 $figuresName figures
    if {[dict exists $figures $place]} {
        error "two figures at $place"
    }
    dict set figures $place [dict create kind $kind unit $unit values $values index $index]
}

proc ::dulvar::compare::_table {figuresName place kind unit table} {
    upvar 1 $figuresName figures
    set index {}
    foreach number {1 2} {
        if {[::dulvar::liberty::has $table index_$number]} {
            lappend index [::dulvar::liberty::index $table $number]
        }
    }
    _add figures $place $kind $unit [concat {*}[::dulvar::liberty::values $table]] $index
}

# every figure of a library: place -> kind, unit, values and table index
proc ::dulvar::compare::figures {path} {
    set library [::dulvar::liberty::read $path]
    _units $library $path
    set figures [dict create]
    foreach cell [::dulvar::liberty::groups $library cell] {
        set name [_name $cell]
        if {[::dulvar::liberty::has $cell cell_leakage_power]} {
            _add figures "$name leakage" leakage power [::dulvar::liberty::attribute $cell cell_leakage_power] {}
        }
        foreach group [::dulvar::liberty::groups $cell leakage_power] {
            _add figures "$name leakage[_condition $group]" leakage power \
                [::dulvar::liberty::attribute $group value] {}
        }
        foreach pin [::dulvar::liberty::groups $cell pin] {
            set where "$name [_name $pin]"
            foreach attribute {capacitance rise_capacitance fall_capacitance} {
                if {[::dulvar::liberty::has $pin $attribute]} {
                    _add figures "$where $attribute" capacitance capacitance \
                        [::dulvar::liberty::attribute $pin $attribute] {}
                }
            }
            foreach timing [::dulvar::liberty::groups $pin timing] {
                set related [::dulvar::liberty::attribute $timing related_pin]
                set type [::dulvar::liberty::attribute $timing timing_type]
                foreach table [dict get $timing groups] {
                    set quantity [dict get $table type]
                    _table figures "$where from $related $type[_condition $timing] $quantity" \
                        "$type $quantity" time $table
                }
            }
            foreach power [::dulvar::liberty::groups $pin internal_power] {
                set related ""
                if {[::dulvar::liberty::has $power related_pin]} {
                    set related " from [::dulvar::liberty::attribute $power related_pin]"
                }
                foreach table [dict get $power groups] {
                    set quantity [dict get $table type]
                    _table figures "$where$related[_condition $power] $quantity" "internal $quantity" energy $table
                }
            }
        }
    }
    if {![dict size $figures]} {
        error "$path: no figure to compare"
    }
    return $figures
}

proc ::dulvar::compare::_number {value place} {
    if {![string is double -strict $value]} {
        error "$place: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Each entry's change from old to new, grouped by kind. Both libraries
# must hold the same figures on the same indices.
proc ::dulvar::compare::changes {old new} {
    set changes [dict create]
    foreach place [dict keys $old] {
        if {![dict exists $new $place]} {
            error "only the first library has $place"
        }
    }
    foreach place [dict keys $new] {
        if {![dict exists $old $place]} {
            error "only the second library has $place"
        }
        set before [dict get $old $place]
        set after [dict get $new $place]
        if {[dict get $before index] ne [dict get $after index]} {
            error "$place: the tables' indices differ"
        }
        if {[llength [dict get $before values]] != [llength [dict get $after values]]} {
            error "$place: [llength [dict get $before values]] entries against [llength [dict get $after values]]"
        }
        set columns [llength [lindex [dict get $before index] 1]]
        set entry 0
        foreach a [dict get $before values] b [dict get $after values] {
            set a [_number $a $place]
            set b [_number $b $place]
            set label [expr {$columns ? "[expr {$entry / $columns}],[expr {$entry % $columns}]" : $entry}]
            dict lappend changes [dict get $before kind] [list "$place \[$label\]" [dict get $before unit] $a $b]
            incr entry
        }
    }
    return $changes
}

# the entry whose score is greatest; ties keep the first
proc ::dulvar::compare::_largest {entries score} {
    set best ""
    set most -1.0
    foreach entry $entries {
        set value [{*}$score $entry]
        if {$value > $most} {
            set most $value
            set best $entry
        }
    }
    return $best
}

proc ::dulvar::compare::absolute {entry} {
    lassign $entry place unit a b
    return [expr {abs($b - $a)}]
}

proc ::dulvar::compare::relative {entry} {
    lassign $entry place unit a b
    if {$a == 0} {
        return [expr {$b == 0 ? 0.0 : Inf}]
    }
    return [expr {abs($b - $a) / abs($a)}]
}

# An entry moved further than the larger of `percent` of it and the floor
# of its kind. The characteriser prints seven decimals, so a move that
# reaches the limit only in the last printed digit is within it: a search
# lands on a 1 ps lattice, and one step read back as 1.0000001 ps is one step.
proc ::dulvar::compare::past {entry percent} {
    variable floors
    lassign $entry place unit a b
    set allowed [expr {max($percent / 100.0 * abs($a), [dict get $floors $unit])}]
    return [expr {abs($b - $a) > $allowed + 1e-7}]
}

proc ::dulvar::compare::_show {entry} {
    variable printed
    lassign $entry place unit a b
    lassign [dict get $printed $unit] scale name
    set change [format "%+.4g %s" [expr {($b - $a) * $scale}] $name]
    if {$a != 0} {
        append change [format " (%+.2f%%)" [expr {100.0 * ($b - $a) / abs($a)}]]
    }
    return "$change at $place"
}

# the largest change of each kind, absolute and relative
proc ::dulvar::compare::report {changes} {
    set lines {}
    foreach kind [lsort [dict keys $changes]] {
        set entries [dict get $changes $kind]
        lappend lines "$kind ([llength $entries] entries)" \
            "    largest: [_show [_largest $entries ::dulvar::compare::absolute]]" \
            "    largest share: [_show [_largest $entries ::dulvar::compare::relative]]"
    }
    return $lines
}

proc ::dulvar::compare::main {argv} {
    variable floors
    set argv [lassign $argv old_path new_path]
    if {$new_path eq ""} { _usage }
    set percent ""
    set only {}
    while {[llength $argv]} {
        set argv [lassign $argv flag value]
        switch -- $flag {
            --within {
                if {![string is double -strict $value] || $value < 0} { _usage }
                set percent $value
            }
            --only {
                if {![dict exists $floors $value]} { _usage }
                lappend only $value
            }
            default { _usage }
        }
    }
    set changes [changes [figures $old_path] [figures $new_path]]
    if {[llength $only]} {
        set changes [dict filter $changes script {kind entries} {
            expr {[lindex $entries 0 1] in $only}
        }]
    }
    puts [join [report $changes] \n]
    if {$percent eq ""} {
        return 0
    }
    set outside {}
    dict for {kind entries} $changes {
        foreach entry $entries {
            if {[past $entry $percent]} {
                lappend outside $entry
            }
        }
    }
    foreach entry $outside {
        puts "outside ${percent}% or its floor: [_show $entry]"
    }
    set count 0
    dict for {kind entries} $changes { incr count [llength $entries] }
    puts "[llength $outside] of $count entries moved more than ${percent}% or the floor of their kind"
    return [expr {[llength $outside] > 0}]
}

if {[info script] eq $::argv0} {
    if {[catch {::dulvar::compare::main $argv} status]} {
        puts stderr "compare: $status"
        exit 1
    }
    exit $status
}
