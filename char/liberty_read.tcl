namespace eval ::dulvar::liberty {}

# Liberty text as nested groups: each is a dict of type, args,
# attributes (a list of name and value, repeats kept) and groups
proc ::dulvar::liberty::read {path} {
    if {![file readable $path]} {
        error "cannot read Liberty file '$path'"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return [parse $text $path]
}

proc ::dulvar::liberty::_tokens {text source} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set tokens {}
    set line 1
    set length [string length $text]
    set position 0
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq "\n"} {
            incr line
            incr position
        } elseif {[string is space $char]} {
            incr position
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $char $line]
            incr position
        } elseif {$char eq "\""} {
            set end [string first \" $text [expr {$position + 1}]]
            if {$end < 0} {
                error "$source:$line: unterminated string"
            }
            set value [string range $text [expr {$position + 1}] [expr {$end - 1}]]
            incr line [regexp -all \n $value]
            lappend tokens [list string $value $line]
            set position [expr {$end + 1}]
        } elseif {[regexp -start $position -indices {\A[^\s(){}:;,"]+} $text range]} {
            lappend tokens [list word [string range $text {*}$range] $line]
            set position [expr {[lindex $range 1] + 1}]
        } else {
            error "$source:$line: unexpected character '$char'"
        }
    }
    return $tokens
}

proc ::dulvar::liberty::parse {text {source liberty}} {
    variable tokens [_tokens $text $source]
    variable next 0
    variable origin $source
    set statements [_statements 1]
    if {[llength $statements] != 1 || [lindex $statements 0 0] ne "group"} {
        error "$source: expected one library group"
    }
    set type [dict get [lindex $statements 0 1] type]
    if {$type ne "library"} {
        error "$source: expected one library group, found a group '$type'"
    }
    return [lindex $statements 0 1]
}

proc ::dulvar::liberty::_peek {} {
    variable tokens
    variable next
    return [lindex $tokens $next]
}

proc ::dulvar::liberty::_take {{kind ""} {value ""}} {
    variable tokens
    variable next
    variable origin
    set token [lindex $tokens $next]
    if {$token eq ""} {
        error "$origin: unexpected end of file"
    }
    if {($kind ne "" && [lindex $token 0] ne $kind) || ($value ne "" && [lindex $token 1] ne $value)} {
        error "$origin:[lindex $token 2]: expected [expr {$value ne "" ? "'$value'" : $kind}], found '[lindex $token 1]'"
    }
    incr next
    return $token
}

proc ::dulvar::liberty::_statements {top} {
    set statements {}
    while 1 {
        set token [_peek]
        if {$token eq ""} {
            if {$top} { return $statements }
            _take punct "\}"
        }
        if {[lindex $token 0] eq "punct" && [lindex $token 1] eq "\}"} {
            if {$top} {
                error "$::dulvar::liberty::origin:[lindex $token 2]: unmatched '\}'"
            }
            return $statements
        }
        set name [lindex [_take word] 1]
        set token [_take punct]
        switch -- [lindex $token 1] {
            : {
                set value [lindex [_take] 1]
                _take punct ";"
                lappend statements [list attribute $name $value]
            }
            ( {
                set args {}
                while {[lindex [_peek] 1] ne ")" || [lindex [_peek] 0] ne "punct"} {
                    set value [_take]
                    if {[lindex $value 0] eq "punct"} {
                        if {[lindex $value 1] ne ","} {
                            _take punct ")"
                        }
                        continue
                    }
                    lappend args [lindex $value 1]
                }
                _take punct ")"
                if {[lindex [_peek] 1] eq "\{" && [lindex [_peek] 0] eq "punct"} {
                    _take punct "\{"
                    set attributes {}
                    set groups {}
                    foreach statement [_statements 0] {
                        if {[lindex $statement 0] eq "group"} {
                            lappend groups [lindex $statement 1]
                        } else {
                            lappend attributes [lindex $statement 1] [lindex $statement 2]
                        }
                    }
                    _take punct "\}"
                    lappend statements [list group [dict create type $name args $args \
                        attributes $attributes groups $groups]]
                } else {
                    if {[lindex [_peek] 1] eq ";"} { _take punct ";" }
                    lappend statements [list attribute $name $args]
                }
            }
            default {
                error "$::dulvar::liberty::origin:[lindex $token 2]: expected ':' or '(' after $name"
            }
        }
    }
}

# first value of an attribute, or an error naming what is missing
proc ::dulvar::liberty::attribute {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} { return $value }
    }
    error "[dict get $group type] ([join [dict get $group args] ,]) has no $name"
}

proc ::dulvar::liberty::has {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} { return 1 }
    }
    return 0
}

proc ::dulvar::liberty::groups {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [lindex [dict get $child args] 0] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

proc ::dulvar::liberty::group {group type {name ""}} {
    set found [groups $group $type $name]
    if {[llength $found] != 1} {
        error "[dict get $group type] ([join [dict get $group args] ,]) has [llength $found] $type groups named '$name'"
    }
    return [lindex $found 0]
}

# the one timing group of a pin with this related pin and type
proc ::dulvar::liberty::timing {pin related type} {
    set found {}
    foreach timing [::dulvar::liberty::groups $pin timing] {
        if {[::dulvar::liberty::attribute $timing related_pin] eq $related
                && [::dulvar::liberty::attribute $timing timing_type] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "pin [dict get $pin args]: [llength $found] $type timing groups from $related"
    }
    return [lindex $found 0]
}

# a table's values as rows of numbers
proc ::dulvar::liberty::values {table} {
    set rows {}
    foreach row [attribute $table values] {
        set numbers {}
        foreach item [split $row ,] {
            set item [string trim $item]
            if {![string is double -strict $item]} {
                error "[dict get $table type]: '$item' is not a number"
            }
            lappend numbers [expr {double($item)}]
        }
        lappend rows $numbers
    }
    return $rows
}

proc ::dulvar::liberty::index {table number} {
    return [lmap item [split [lindex [attribute $table index_$number] 0] ,] {expr {double([string trim $item])}}]
}
