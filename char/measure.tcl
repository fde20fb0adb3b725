namespace eval ::dulvar::char {
    # bisection: steps and the resolution they must reach
    variable bisect_steps 12
    variable bisect_resolution 1e-12
    # a search from a neighbouring result: half its first bracket, and how
    # often that may double
    variable near_half 64e-12
    variable widen_steps 6
    # a constrained point passes within 10% of swing and 10% of delay
    variable swing_share 0.1
    variable delay_share 0.1
}

# evaluate is a command prefix that takes the point and returns 1 where it
# passes; the bracket must pass at one end and fail at the other
proc ::dulvar::char::bisect {evaluate failing passing} {
    set at_pass [{*}$evaluate $passing]
    set at_fail [{*}$evaluate $failing]
    if {$at_pass && $at_fail} {
        error "bracket passes at both ends ($failing, $passing)"
    }
    if {!$at_pass && !$at_fail} {
        error "bracket fails at both ends ($failing, $passing)"
    }
    if {!$at_pass} {
        error "bracket is reversed: it fails at $passing and passes at $failing"
    }
    return [_halve $evaluate $failing $passing]
}

# A search that starts from a neighbouring point's result takes a bracket
# near_half either side of it. Where both ends pass or both fail, the end
# that passed or failed becomes the new inner end and the other moves twice
# as far out, at most widen_steps times and never past the full bracket.
proc ::dulvar::char::bisect_near {evaluate centre failing passing} {
    variable near_half
    variable widen_steps
    set reach $near_half
    set low [expr {max($failing, $centre - $reach)}]
    set high [expr {min($passing, $centre + $reach)}]
    set low_passes [{*}$evaluate $low]
    set high_passes [{*}$evaluate $high]
    set widened 0
    while {$low_passes == $high_passes} {
        set side [expr {$low_passes ? "passes" : "fails"}]
        if {($low_passes && $low <= $failing) || (!$low_passes && $high >= $passing)} {
            error "bracket $side at both ends ($low, $high) and has reached the full bracket ($failing, $passing)"
        }
        if {$widened == $widen_steps} {
            error "bracket $side at both ends ($low, $high) after $widen_steps doublings around $centre"
        }
        incr widened
        set reach [expr {2 * $reach}]
        if {$low_passes} {
            set high $low
            set low [expr {max($failing, $centre - $reach)}]
            set low_passes [{*}$evaluate $low]
        } else {
            set low $high
            set high [expr {min($passing, $centre + $reach)}]
            set high_passes [{*}$evaluate $high]
        }
    }
    if {$low_passes} {
        error "bracket is reversed: it fails at $high and passes at $low"
    }
    return [_halve $evaluate $low $high]
}

# halve a checked bracket down to the resolution
proc ::dulvar::char::_halve {evaluate failing passing} {
    variable bisect_steps
    variable bisect_resolution
    for {set step 0} {$step < $bisect_steps} {incr step} {
        if {abs($passing - $failing) <= $bisect_resolution * (1 + 1e-9)} break
        set middle [expr {($passing + $failing) / 2.0}]
        if {[{*}$evaluate $middle]} {
            set passing $middle
        } else {
            set failing $middle
        }
    }
    if {abs($passing - $failing) > $bisect_resolution * (1 + 1e-9)} {
        error "bisection did not reach [expr {$bisect_resolution * 1e12}] ps in $bisect_steps steps\
               (bracket left: $failing, $passing)"
    }
    return $passing
}

# a captured value: Q crossed, came within 10% of the new rail and held it,
# with a delay at most 10% above the delay at ample margin
proc ::dulvar::char::captured {swing rail final delay ample} {
    variable swing_share
    variable delay_share
    if {$delay eq ""} { return 0 }
    if {$ample eq "" || $ample <= 0} {
        error "no delay at ample margin to compare with"
    }
    return [expr {abs($final - $rail) <= $swing_share * $swing
                  && $delay <= (1 + $delay_share) * $ample}]
}

# a held value: the late edge moved Q by less than 10% of swing, and Q
# ended at the stored rail
proc ::dulvar::char::held {swing rail final deviation} {
    variable swing_share
    return [expr {$deviation < $swing_share * $swing
                  && abs($final - $rail) <= $swing_share * $swing}]
}

proc ::dulvar::char::greatest {values} {
    if {$values eq ""} { error "no value to pick the greatest of" }
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} { set best $value }
    }
    return $best
}

proc ::dulvar::char::mean {values} {
    if {$values eq ""} { error "no value to average" }
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# A wave is {times values}: times rising, a value at each.
proc ::dulvar::char::_wave_checked {name wave} {
    if {[llength $wave] != 2} {
        error "$name: a wave is a list of times and a list of values"
    }
    lassign $wave times values
    if {[llength $times] != [llength $values]} {
        error "$name: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "$name: a wave needs two points at least"
    }
    set last ""
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "$name: '$time' '$value' is not a time and a value"
        }
        if {$last ne "" && $time < $last} {
            error "$name: its times fall from $last to $time"
        }
        set last $time
    }
}

# the wave's values at each of `grid` (rising), straight between its
# points; a grid time outside the wave fails
proc ::dulvar::char::_resample {name wave grid} {
    lassign $wave times values
    set count [llength $times]
    set k 0
    set result {}
    foreach time $grid {
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            error "$name: no value at $time, outside [lindex $times 0] to [lindex $times end]"
        }
        while {$k < $count - 2 && [lindex $times $k+1] < $time} {
            incr k
        }
        set t0 [lindex $times $k]
        set t1 [lindex $times $k+1]
        set v0 [lindex $values $k]
        set v1 [lindex $values $k+1]
        if {$t1 <= $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# When a three-state driver lets go of its output: `held` is the current
# into a hold that keeps the output off its driven rail and `rail` the
# current with the output held at that rail, which is only what the enable
# and its inverse couple through the enable devices. The driver's current
# is their difference, taken at every point of either inside [from, to];
# its value at `from` must have the driver's sense (`sign`, +1 into the
# hold), and the driver lets go where that current last falls below
# `share` of it. It must stay below to `to`.
proc ::dulvar::char::let_go {held rail from to sign share} {
    _wave_checked "the held run" $held
    _wave_checked "the rail run" $rail
    if {!($to > $from)} {
        error "an empty window from $from to $to"
    }
    set grid [lsort -real -unique [concat $from $to \
        [lmap time [concat [lindex $held 0] [lindex $rail 0]] {
            if {$time <= $from || $time >= $to} continue
            set time
        }]]]
    set driver [lmap a [_resample "the held run" $held $grid] b [_resample "the rail run" $rail $grid] {
        expr {$a - $b}
    }]
    set on [lindex $driver 0]
    if {$sign * $on <= 0} {
        error "the driver carries [format %.3g $on] A into the hold before the edge, not a current\
               [expr {$sign > 0 ? "into" : "out of"}] it"
    }
    set ratios [lmap current $driver {expr {$current / $on}}]
    if {[lindex $ratios end] >= $share} {
        error "the driver still carries [format %.3g [expr {100.0 * [lindex $ratios end]}]]% of its current\
               at the end of its window, so it never let go"
    }
    for {set k [expr {[llength $ratios] - 1}]} {$k > 0} {incr k -1} {
        set before [lindex $ratios $k-1]
        if {$before >= $share} {
            set after [lindex $ratios $k]
            set t0 [lindex $grid $k-1]
            set t1 [lindex $grid $k]
            return [expr {$t0 + ($t1 - $t0) * ($before - $share) / ($before - $after)}]
        }
    }
    error "the driver's current never fell below [expr {100.0 * $share}]% of its value"
}
