namespace eval ::dulvar::char {}

proc ::dulvar::char::_toml_lines {path what} {
    if {![file readable $path]} {
        error "cannot read $what '$path'"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# [[corner]] tables of a sign-off limits file: name, process, vdd, temp
proc ::dulvar::char::corners {path} {
    set lines [_toml_lines $path "corners from"]

    set corners {}
    set corner ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "\["} {
            if {$corner ne ""} { lappend corners [_corner_done $path $corner] }
            set corner [expr {$line eq "\[\[corner\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$corner eq ""} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {$key ni {name process vdd temp}} continue
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "$path:$number: $key is neither a string nor a number: '$value'"
        }
        dict set corner $key $value
    }
    if {$corner ne ""} { lappend corners [_corner_done $path $corner] }
    if {$corners eq ""} {
        error "$path: no \[\[corner\]\] table"
    }
    return $corners
}

proc ::dulvar::char::_corner_done {path corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path:[dict get $corner line]: corner without $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path:[dict get $corner line]: $key is not a number"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$path:[dict get $corner line]: unknown process '[dict get $corner process]'"
    }
    return [dict remove $corner line]
}

proc ::dulvar::char::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "no corner '$name'"
}

# options of the [spice] table of a sign-off configuration, so that the
# characteriser simulates as sign-off does; "" where the table has none
proc ::dulvar::char::spice_options {path} {
    set lines [_toml_lines $path "the sign-off configuration"]
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[spice\]"}]
            continue
        }
        if {!$inside || ![regexp {^options\s*=\s*(.*)$} $line -> value]} continue
        if {![regexp {^"([^"]*)"$} $value -> text]} {
            error "$path:$number: options is not a string: '$value'"
        }
        return $text
    }
    return ""
}
