namespace eval ::dulvar::char {}

# a cell's .arcs.tcl, read in a safe interpreter whose only commands are
# the description's own
proc ::dulvar::char::describe {path name} {
    if {![file readable $path]} {
        error "cannot read the arcs of $name from '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    variable description [dict create name $name drive 1 physical "" latch "" clock_gate "" \
        pins {} arcs {} constraints {} pulses {}]
    set reader [interp create -safe]
    foreach command {drive physical latch clock_gate pin arc constraint pulse} {
        $reader alias $command ::dulvar::char::_describe_$command
    }
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    if {$failed} {
        error "$path: $message"
    }
    _describe_check $path
    return $description
}

proc ::dulvar::char::_options {args allowed} {
    set options [dict create]
    foreach {key value} $args {
        if {$key ni $allowed} {
            error "unknown option $key (allowed: [join $allowed {, }])"
        }
        dict set options $key $value
    }
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    return $options
}

proc ::dulvar::char::_get {options key} {
    if {[dict exists $options $key]} {
        return [dict get $options $key]
    }
    return ""
}

proc ::dulvar::char::_describe_drive {strength} {
    variable description
    if {![string is integer -strict $strength] || $strength < 1} {
        error "drive must be a whole number from 1: '$strength'"
    }
    dict set description drive $strength
}

proc ::dulvar::char::_describe_physical {kind} {
    variable description
    if {$kind ni {welltap fill}} {
        error "physical cell kind must be welltap or fill: '$kind'"
    }
    dict set description physical $kind
}

proc ::dulvar::char::_describe_latch {args} {
    variable description
    set options [_options $args {-data -enable}]
    if {[dict size $options] != 2} {
        error "latch needs -data and -enable"
    }
    dict set description latch [dict create data [dict get $options -data] enable [dict get $options -enable]]
}

# a latch transparent while the clock is low, whose value gates the clock
# onto the output (clock_gating_integrated_cell latch_posedge)
proc ::dulvar::char::_describe_clock_gate {args} {
    variable description
    set options [_options $args {-clock -enable -output}]
    if {[dict size $options] != 3} {
        error "clock_gate needs -clock, -enable and -output"
    }
    dict set description clock_gate [dict create clock [dict get $options -clock] \
        enable [dict get $options -enable] output [dict get $options -output]]
}

proc ::dulvar::char::_describe_pin {name direction args} {
    variable description
    if {$direction ni {input output}} {
        error "pin $name: direction must be input or output"
    }
    if {[dict exists $description pins $name]} {
        error "pin $name is described twice"
    }
    set pin [dict create direction $direction clock 0 state {} function "" three_state ""]
    while {[llength $args]} {
        set args [lassign $args key]
        switch -- $key {
            -clock { dict set pin clock 1 }
            -state - -power - -function - -three_state {
                if {$args eq ""} { error "pin $name: $key has no value" }
                set args [lassign $args value]
                dict set pin [string range $key 1 end] $value
            }
            default { error "pin $name: unknown option $key" }
        }
    }
    dict set description pins $name $pin
}

proc ::dulvar::char::_describe_arc {from to args} {
    variable description
    set options [_options $args {-sense -type -when}]
    set arc [dict create from $from to $to type combinational sense "" when ""]
    dict for {key value} $options {
        dict set arc [string range $key 1 end] $value
    }
    set type [dict get $arc type]
    if {$type ni {combinational rising_edge three_state_enable three_state_disable}} {
        error "arc $from to $to: type must be combinational, rising_edge, three_state_enable or three_state_disable"
    }
    if {[string match three_state_* $type]} {
        if {[dict get $arc sense] ne "" || [dict get $arc when] ne ""} {
            error "arc $from to $to: a three-state arc takes its sense from the output's -three_state, and no -when"
        }
        dict lappend description arcs $arc
        return
    }
    if {[dict get $arc type] eq "combinational" && [dict get $arc sense] ni {positive_unate negative_unate}} {
        error "arc $from to $to: a combinational arc needs -sense positive_unate or negative_unate"
    }
    if {[dict get $arc type] eq "rising_edge"} {
        if {[dict get $arc sense] ni {"" non_unate}} {
            error "arc $from to $to: an edge arc is non_unate, and its output edges follow the output's function"
        }
        dict set arc sense non_unate
    }
    dict lappend description arcs $arc
}

proc ::dulvar::char::_describe_constraint {pin related args} {
    variable description
    set options [_options $args {-edge}]
    set edge [_get $options -edge]
    if {$edge ni {falling rising}} {
        error "constraint $pin against $related: -edge must be falling (the closing edge of a latch) or rising\
               (the closing edge of a clock gate)"
    }
    dict lappend description constraints [dict create pin $pin related $related edge $edge]
}

proc ::dulvar::char::_describe_pulse {pin args} {
    variable description
    set options [_options $args {-level}]
    if {[_get $options -level] ne "high"} {
        error "pulse on $pin: only -level high is characterised"
    }
    dict lappend description pulses [dict create pin $pin level high]
}

proc ::dulvar::char::_describe_check {path} {
    variable description
    set pins [dict get $description pins]
    set latch [dict get $description latch]
    if {[dict get $description physical] ne ""} {
        if {[dict size $pins] || [dict get $description arcs] ne "" || $latch ne ""} {
            error "$path: a physical cell has no pins or arcs"
        }
        return
    }
    if {![dict size $pins]} {
        error "$path: no pins"
    }
    set named [dict keys $pins]
    set gate [dict get $description clock_gate]
    if {$latch ne "" && $gate ne ""} {
        error "$path: a cell is a latch or a clock gate, not both"
    }
    if {$gate ne ""} {
        foreach role {clock enable output} direction {input input output} {
            set pin [dict get $gate $role]
            if {$pin ni $named || [dict get $pins $pin direction] ne $direction} {
                error "$path: clock gate $role pin $pin is not an $direction pin"
            }
        }
    }
    dict for {name pin} $pins {
        if {[dict get $pin three_state] eq ""} continue
        if {[dict get $pin direction] ne "output"} {
            error "$path: input $name cannot be three-state"
        }
        if {[catch {three_state $description $name} message]} {
            error "$path: $message"
        }
        foreach type {three_state_enable three_state_disable} {
            set found 0
            foreach arc [dict get $description arcs] {
                if {[dict get $arc to] eq $name && [dict get $arc type] eq $type} { set found 1 }
            }
            if {!$found} {
                error "$path: three-state output $name has no $type arc"
            }
        }
    }
    if {$latch ne ""} {
        foreach role {data enable} {
            if {[dict get $latch $role] ni $named} {
                error "$path: latch $role pin [dict get $latch $role] is not a pin"
            }
        }
        if {[catch {latch_output $description} message]} {
            error "$path: $message"
        }
    }
    foreach arc [dict get $description arcs] {
        foreach end {from to} direction {input output} {
            set pin [dict get $arc $end]
            if {$pin ni $named || [dict get $pins $pin direction] ne $direction} {
                error "$path: arc end $pin is not an $direction pin"
            }
        }
        set type [dict get $arc type]
        if {[string match three_state_* $type]} {
            set output [dict get $arc to]
            if {[dict get $pins $output three_state] eq ""} {
                error "$path: $type arc to $output, which is not three-state"
            }
            if {[dict get $arc from] ne [lindex [three_state $description $output] 0]} {
                error "$path: $type arc from [dict get $arc from], which does not enable $output"
            }
        }
        if {$type eq "rising_edge"} {
            if {$latch eq ""} {
                error "$path: an edge arc needs a latch"
            }
            if {[catch {edge_directions $description [dict get $arc to]} message]} {
                error "$path: $message"
            }
        }
    }
    foreach constraint [dict get $description constraints] {
        if {[dict get $constraint edge] eq "falling"} {
            if {$latch eq ""} {
                error "$path: a constraint at the falling edge needs a latch"
            }
            if {[dict get $constraint related] ne [dict get $latch enable]} {
                error "$path: a constraint is taken against the latch's enable"
            }
            continue
        }
        if {$gate eq ""} {
            error "$path: a constraint at the rising edge needs a clock gate"
        }
        if {[dict get $constraint pin] ne [dict get $gate enable] || [dict get $constraint related] ne [dict get $gate clock]} {
            error "$path: a clock gate's constraint is taken on its enable against its clock"
        }
    }
    foreach pulse [dict get $description pulses] {
        if {$latch eq ""} {
            error "$path: a pulse needs a latch"
        }
    }
    dict for {name pin} $pins {
        if {[dict get $pin direction] eq "output" && [dict get $pin function] eq ""} {
            error "$path: output $name has no -function"
        }
        if {[dict get $pin direction] eq "input"} {
            set used 0
            foreach arc [dict get $description arcs] {
                if {[dict get $arc from] eq $name} { set used 1 }
            }
            foreach constraint [dict get $description constraints] {
                if {[dict get $constraint pin] eq $name} { set used 1 }
            }
            if {!$used} {
                error "$path: input $name starts no arc and has no constraint"
            }
        }
    }
}

proc ::dulvar::char::inputs {description} {
    set names {}
    dict for {name pin} [dict get $description pins] {
        if {[dict get $pin direction] eq "input"} { lappend names $name }
    }
    return $names
}

proc ::dulvar::char::outputs {description} {
    set names {}
    dict for {name pin} [dict get $description pins] {
        if {[dict get $pin direction] eq "output"} { lappend names $name }
    }
    return $names
}

# the output that shows the stored value as it is
proc ::dulvar::char::latch_output {description} {
    dict for {name pin} [dict get $description pins] {
        if {[dict get $pin direction] eq "output" && [string trim [dict get $pin function]] eq "IQ"} {
            return $name
        }
    }
    error "a latch needs an output whose function is IQ"
}

# output edges of an edge arc, whose data rises and then falls
proc ::dulvar::char::edge_directions {description output} {
    switch -- [string trim [dict get $description pins $output function]] {
        IQ { return {rise fall} }
        IQ_N { return {fall rise} }
    }
    error "edge arc to $output: its function must be IQ or IQ_N"
}

# The enable pin of a three-state output and the level that turns the
# driver off, from an expression of one pin that is true while the output
# floats; the function must also be one pin, so that each output edge has
# one data level
proc ::dulvar::char::three_state {description output} {
    set pins [dict get $description pins]
    set expression [string trim [dict get $pins $output three_state]]
    if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $expression -> negated enable]} {
        error "$output: three-state condition '$expression' is not one pin or its inverse"
    }
    if {$enable ni [inputs $description]} {
        error "$output: three-state condition names $enable, which is not an input"
    }
    if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} [string trim [dict get $pins $output function]] -> inverted data]
            || $data ni [inputs $description] || $data eq $enable} {
        error "$output: a three-state output's function must be one other input or its inverse"
    }
    return [list $enable [expr {$negated eq "" ? 1 : 0}] $data [expr {$inverted eq "" ? 1 : 0}]]
}

proc ::dulvar::char::three_state_outputs {description} {
    set names {}
    dict for {name pin} [dict get $description pins] {
        if {[dict get $pin direction] eq "output" && [dict get $pin three_state] ne ""} { lappend names $name }
    }
    return $names
}

# timing sense of a three-state arc: the enabling edge of an enable that
# floats the output while high is a fall
proc ::dulvar::char::three_state_sense {description arc} {
    lassign [three_state $description [dict get $arc to]] enable off
    set enabling [expr {[dict get $arc type] eq "three_state_enable"}]
    return [expr {($off == 1) == $enabling ? "negative_unate" : "positive_unate"}]
}
