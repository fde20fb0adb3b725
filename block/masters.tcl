namespace eval ::dulvar::block {}

# [library] cells of a signoff configuration, as a Tcl list
proc ::dulvar::block::library_cells {path} {
    if {![file exists $path]} {
        error "$path: no such configuration"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set section ""
    set found 0
    set value ""
    set open 0
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$open} {
            append value " " $line
            if {[string first "\]" $line] >= 0} {
                set open 0
                set found 1
            }
            continue
        }
        if {[regexp {^\[+([^\]]+)\]+$} $line -> name]} {
            set section $name
            continue
        }
        if {$section eq "library" && [regexp {^cells\s*=\s*(.*)$} $line -> value]} {
            if {[string first "\]" $value] >= 0} {
                set found 1
            } else {
                set open 1
            }
        }
    }
    if {$open} {
        error "$path: \[library\] cells is not closed"
    }
    if {!$found} {
        error "$path: no cells in \[library\]"
    }
    if {![regexp {^\[(.*)\]$} [string trim $value] -> body]} {
        error "$path: \[library\] cells is not a list: $value"
    }
    set cells {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq ""} continue
        if {![regexp {^"([A-Za-z_][A-Za-z0-9_]*)"$} $item -> cell]} {
            error "$path: \[library\] cells holds $item, not a cell name"
        }
        lappend cells $cell
    }
    if {$cells eq ""} {
        error "$path: \[library\] cells is empty"
    }
    return $cells
}

# row cells of the library that no instance uses
proc ::dulvar::block::missing {library used} {
    set missing {}
    foreach cell $library {
        if {$cell ni $used} {
            lappend missing $cell
        }
    }
    return $missing
}

# Fill that is not the widest that fits first, as one line per gap. rows
# holds each row's instances from left to right as {sites filled}, where
# filled marks an instance that the fill step placed; fills holds the
# sites of each fill master. A gap is a run of the fill step's instances.
proc ::dulvar::block::fill_misses {rows fills} {
    if {$fills eq ""} {
        error "no fill master"
    }
    foreach width $fills {
        if {![string is integer -strict $width] || $width < 1} {
            error "a fill master of '$width' sites"
        }
    }
    set fills [lsort -integer -decreasing -unique $fills]
    set misses {}
    set number 0
    foreach row $rows {
        incr number
        set gaps {}
        set gap {}
        foreach item [concat $row [list {0 0}]] {
            if {[llength $item] != 2 || ![string is integer -strict [lindex $item 0]]
                    || [lindex $item 1] ni {0 1}} {
                error "row $number: '$item' is not a size in sites and a fill mark"
            }
            lassign $item sites filled
            if {$filled} {
                lappend gap $sites
                continue
            }
            if {$gap ne ""} {
                lappend gaps $gap
            }
            set gap {}
        }
        foreach gap $gaps {
            set left [tcl::mathop::+ {*}$gap]
            set widest {}
            foreach width $fills {
                while {$left >= $width} {
                    lappend widest $width
                    incr left -$width
                }
            }
            if {$left != 0} {
                lappend misses "row $number: a gap of [tcl::mathop::+ {*}$gap] sites has no widest-first fill"
            } elseif {[lsort -integer $gap] ne [lsort -integer $widest]} {
                lappend misses "row $number: a gap of [tcl::mathop::+ {*}$gap] sites holds fill of\
                    [join $gap { + }] sites, not [join $widest { + }]"
            }
        }
    }
    return $misses
}
