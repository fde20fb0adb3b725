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

    variable description [dict create name $name drive 1 physical "" latch "" \
        pins {} arcs {} constraints {} pulses {}]
    set reader [interp create -safe]
    foreach command {drive physical latch pin arc constraint pulse} {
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

proc ::dulvar::char::_describe_pin {name direction args} {
    variable description
    if {$direction ni {input output}} {
        error "pin $name: direction must be input or output"
    }
    if {[dict exists $description pins $name]} {
        error "pin $name is described twice"
    }
    set pin [dict create direction $direction clock 0 state {} function ""]
    while {[llength $args]} {
        set args [lassign $args key]
        switch -- $key {
            -clock { dict set pin clock 1 }
            -state - -power - -function {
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
    if {[dict get $arc type] ni {combinational rising_edge}} {
        error "arc $from to $to: type must be combinational or rising_edge"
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
    if {[_get $options -edge] ne "falling"} {
        error "constraint $pin against $related: only -edge falling (the closing edge of a latch) is characterised"
    }
    dict lappend description constraints [dict create pin $pin related $related edge falling]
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
        if {[dict get $arc type] eq "rising_edge"} {
            if {$latch eq ""} {
                error "$path: an edge arc needs a latch"
            }
            if {[catch {edge_directions $description [dict get $arc to]} message]} {
                error "$path: $message"
            }
        }
    }
    foreach item [concat [dict get $description constraints] [dict get $description pulses]] {
        if {$latch eq ""} {
            error "$path: constraints and pulses need a latch"
        }
        if {[dict exists $item related] && [dict get $item related] ne [dict get $latch enable]} {
            error "$path: a constraint is taken against the latch's enable"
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
            if {!$used} {
                error "$path: input $name starts no arc"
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
