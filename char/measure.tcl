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
