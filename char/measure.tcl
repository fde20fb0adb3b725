namespace eval ::dulvar::char {
    # bisection: steps and the resolution they must reach
    variable bisect_steps 12
    variable bisect_resolution 1e-12
    # a constrained point passes within 10% of swing and 10% of delay
    variable swing_share 0.1
    variable delay_share 0.1
}

# evaluate is a command prefix that takes the point and returns 1 where it
# passes; the bracket must pass at one end and fail at the other
proc ::dulvar::char::bisect {evaluate failing passing} {
    variable bisect_steps
    variable bisect_resolution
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

# energy drawn from the supply, less leakage over the window and, where
# the supply charged the load, the load's C V^2
proc ::dulvar::char::internal_energy {charge vdd leakage window load charged} {
    set energy [expr {$vdd * $charge - $leakage * $window}]
    if {$charged} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return $energy
}
