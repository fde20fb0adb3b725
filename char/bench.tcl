namespace eval ::dulvar::char::bench {
    # breakpoints of each input's PWL source, the first at t = 0
    variable points 16
    # slews are 20% to 80% of a straight ramp
    variable slew_low 0.2
    variable slew_high 0.8
}

# time of the whole ramp for a 20%-80% slew
proc ::dulvar::char::bench::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

# a wave is a list of {time level} points, starting at t = 0
proc ::dulvar::char::bench::start {level} {
    return [list [list 0.0 $level]]
}

proc ::dulvar::char::bench::level {wave} {
    return [lindex $wave end 1]
}

# a wave's level at `time`, along its straight pieces
proc ::dulvar::char::bench::level_at {wave time} {
    lassign [lindex $wave 0] last value
    foreach point [lrange $wave 1 end] {
        lassign $point next level
        if {$time < $next} {
            return [expr {$value + ($level - $value) * ($time - $last) / ($next - $last)}]
        }
        lassign $point last value
    }
    return $value
}

# a ramp to `to` whose 50% crossing is at `middle`
proc ::dulvar::char::bench::edge {waveName middle slew to} {
    upvar 1 $waveName wave
    set half [expr {[ramp $slew] / 2.0}]
    lassign [lindex $wave end] last from
    if {$middle - $half <= $last} {
        error "an edge at [_ns $middle] ns starts before the wave's last point at [_ns $last] ns"
    }
    lappend wave [list [expr {$middle - $half}] $from] [list [expr {$middle + $half}] $to]
}

# a pulse to `to` and back, 50% to 50% wide; a pulse shorter than its
# ramp is a triangle with the same 50% crossings
proc ::dulvar::char::bench::pulse {waveName middle width slew to} {
    upvar 1 $waveName wave
    set full [ramp $slew]
    lassign [lindex $wave end] last from
    if {$width >= $full} {
        edge wave $middle $slew $to
        edge wave [expr {$middle + $width}] $slew $from
        return
    }
    set begin [expr {$middle - $full / 2.0}]
    if {$begin <= $last} {
        error "a pulse at [_ns $middle] ns starts before the wave's last point at [_ns $last] ns"
    }
    if {$width <= 0} return
    set peak [expr {$from + ($to - $from) * (0.5 + $width / (2.0 * $full))}]
    lappend wave [list $begin $from] [list [expr {$middle + $width / 2.0}] $peak] \
        [list [expr {$middle + $width + $full / 2.0}] $from]
}

proc ::dulvar::char::bench::_ns {seconds} {
    return [format %.4g [expr {$seconds * 1e9}]]
}

# the PWL parameters of one input, padded with its last level
proc ::dulvar::char::bench::wave_params {prefix wave} {
    variable points
    if {[llength $wave] > $points} {
        error "$prefix: [llength $wave] points, the bench takes $points"
    }
    set last [lindex $wave end 0]
    while {[llength $wave] < $points} {
        set last [expr {$last + 1e-3}]
        lappend wave [list $last [lindex $wave end 1]]
    }
    set params [dict create ${prefix}_v0 [lindex $wave 0 1]]
    for {set k 1} {$k < $points} {incr k} {
        lassign [lindex $wave $k] time value
        dict set params ${prefix}_t$k $time
        dict set params ${prefix}_v$k $value
    }
    return $params
}

# ports of a netlist's one .subckt, in order
proc ::dulvar::char::bench::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "cannot read netlist '$netlist'"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "$netlist: no .subckt $cell"
}

# the bench element that a parameter sets: a source's PWL or a load
proc ::dulvar::char::bench::element {param} {
    if {[regexp {^c([0-9]+)_(.+)_[tv][0-9]+$} $param -> index pin]} {
        return [list pwl v${index}_$pin c${index}_$pin]
    }
    if {[regexp {^c([0-9]+)_(.+)_load$} $param -> index pin]} {
        return [list load c${index}_$pin ${param}]
    }
    error "no bench element takes the parameter '$param'"
}

# the command that sets an element from the parameters
proc ::dulvar::char::bench::alter {element params} {
    variable points
    lassign $element kind name prefix
    if {$kind eq "load"} {
        return "alter $name = [dict get $params $prefix]"
    }
    set values [list 0 [dict get $params ${prefix}_v0]]
    for {set k 1} {$k < $points} {incr k} {
        lappend values [dict get $params ${prefix}_t$k] [dict get $params ${prefix}_v$k]
    }
    return "alter @$name\[pwl\] = \[ [join $values] \]"
}

# names of a cell's nodes and sources on the bench
proc ::dulvar::char::bench::node {index pin} {
    return [string tolower "n${index}_$pin"]
}

proc ::dulvar::char::bench::source {index pin} {
    return [string tolower "v${index}_$pin"]
}

proc ::dulvar::char::bench::supply {index} {
    return "vsup$index"
}

proc ::dulvar::char::bench::prefix {index pin} {
    return [string tolower "c${index}_$pin"]
}

# A three-state output has a hold: a conductance toward a level, each
# driven like an input under these names, and a source that carries its
# current. The conductance is 0 S unless a run asks for it, so that the
# hold is then no part of the circuit.
proc ::dulvar::char::bench::hold {pin} {
    return ${pin}_hold
}

proc ::dulvar::char::bench::hold_conductance {pin} {
    return ${pin}_hold_g
}

proc ::dulvar::char::bench::hold_sense {index pin} {
    return [source $index ${pin}_sense]
}

proc ::dulvar::char::bench::_pwl_source {index pin idleName linesName} {
    upvar 1 $idleName idle $linesName lines
    variable points
    set prefix [prefix $index $pin]
    set pwl [list 0 "{${prefix}_v0}"]
    set params [wave_params $prefix [start 0.0]]
    for {set k 1} {$k < $points} {incr k} {
        lappend pwl "{${prefix}_t$k}" "{${prefix}_v$k}"
    }
    set idle [dict merge $idle $params]
    lappend lines ".param [join [lmap {key value} $params {string cat $key = $value}]]"
    lappend lines "[source $index $pin] [node $index $pin] 0 pwl([join $pwl])"
}

# The lines of one section of a model library, with its includes made
# absolute. ngspice reads the includes of every section of a library that
# `.lib` names, which took 8 to 9 s for the kit's combined models against
# 0.5 s for the one section, so a deck carries the section itself.
proc ::dulvar::char::bench::library_section {path section} {
    variable sections
    if {[info exists sections([list $path $section])]} {
        return $sections([list $path $section])
    }
    if {![file readable $path]} {
        error "cannot read the model library '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set folder [file dirname [file normalize $path]]
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            set inside 0
            break
        }
        if {$keyword eq "" || [string index $keyword 0] eq "*"} continue
        if {$keyword eq ".include" || $keyword eq ".inc"} {
            set file [string trim [lindex $words 1] {"'}]
            lappend lines ".include \"[file join $folder $file]\""
        } elseif {$keyword eq ".param"} {
            lappend lines [string trim $line]
        } else {
            error "$path, section $section: cannot carry the line '[string trim $line]'"
        }
    }
    if {!$found} {
        error "$path has no section '$section'"
    }
    if {$inside} {
        error "$path: section '$section' has no .endl"
    }
    set sections([list $path $section]) $lines
    return $lines
}

# one deck for a corner, with the cells given on it; cells is a list of
# {index name netlist inputs outputs ?holds?}, holds naming the outputs that
# get a hold, and each idle input sits at 0
proc ::dulvar::char::bench::deck {corner models options cells} {
    set lines [list "* dulvar characterisation bench, [dict get $corner name]"]
    lappend lines {*}[library_section $models [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]"
    if {$options ne ""} {
        lappend lines ".options $options"
    }
    lappend lines ".param vdd=[dict get $corner vdd]"
    set idle [dict create]
    set included {}
    foreach cell $cells {
        unset -nocomplain holds
        dict with cell {
            lappend lines ""
            if {$netlist ni $included} {
                lappend lines ".include \"$netlist\""
                lappend included $netlist
            }
            set nodes {}
            foreach port [ports $netlist $name] {
                switch -- $port {
                    VPWR - VPB { lappend nodes "vpwr$index" }
                    VGND - VNB { lappend nodes 0 }
                    default {
                        if {$port ni $inputs && $port ni $outputs} {
                            error "$name: port $port is neither a supply nor a described pin"
                        }
                        lappend nodes [node $index $port]
                    }
                }
            }
            lappend lines "[supply $index] vpwr$index 0 {vdd}"
            foreach pin $inputs {
                _pwl_source $index $pin idle lines
            }
            lappend lines "x$index [join $nodes] $name"
            foreach pin $outputs {
                set prefix [prefix $index $pin]
                dict set idle ${prefix}_load 1e-15
                lappend lines ".param ${prefix}_load=1e-15"
                lappend lines "c${index}_[string tolower $pin] [node $index $pin] 0 {${prefix}_load}"
            }
            foreach pin [expr {[info exists holds] ? $holds : {}}] {
                if {$pin ni $outputs} {
                    error "$name: held pin $pin is not an output"
                }
                set level [node $index [hold $pin]]
                set conductance [node $index [hold_conductance $pin]]
                set held [node $index ${pin}_held]
                _pwl_source $index [hold $pin] idle lines
                _pwl_source $index [hold_conductance $pin] idle lines
                lappend lines "[hold_sense $index $pin] [node $index $pin] $held 0"
                lappend lines "b${index}_[string tolower [hold $pin]] $held 0 i=v($conductance)*(v($held)-v($level))"
            }
        }
    }
    lappend lines .end
    return [list [join $lines \n]\n $idle]
}
