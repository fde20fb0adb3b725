namespace eval ::dulvar::cdl {
    namespace export read device width minimum
}

proc ::dulvar::cdl::_number {text what} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u?)$} $text -> value unit]} {
        error "$what: '$text' is not a length in um"
    }
    return [expr {double($value)}]
}

proc ::dulvar::cdl::minimum {model} {
    namespace upvar ::dulvar::template nfet_model nfet pfet_model pfet pfet_hvt_model hvt
    if {$model eq $nfet} {
        return [set ::dulvar::template::min_width_nfet]
    }
    if {$model eq $pfet || $model eq $hvt} {
        return [set ::dulvar::template::min_width]
    }
    error "'$model' is not a device of the template"
}

# returns name, ports and devices (instance -> model nets w l)
proc ::dulvar::cdl::read {path} {
    if {![file readable $path]} {
        error "cannot read CDL file '$path'"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    # join continuation lines, drop comments
    regsub -all {\n\+} $text { } text
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend lines $line
    }

    set name ""
    set ports {}
    set devices [dict create]
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} { error "$path: nested .subckt" }
            set inside 1
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {![string match -nocase m* $first]} {
            error "$path: '$line' is not a transistor"
        }
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        if {[llength $nets] != 5} {
            error "$path: '$line' needs four nets and a model"
        }
        set instance [lindex $words 0]
        set model [lindex $nets end]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "$path: $instance has no [string toupper $key]"
            }
        }
        set w [_number [dict get $params w] "$path: W of $instance"]
        set l [_number [dict get $params l] "$path: L of $instance"]
        set least [minimum $model]
        if {$w < $least - 1e-9} {
            error "$path: W of $instance is $w um, under the $least um minimum of $model"
        }
        if {$l < [set ::dulvar::template::gate_length] - 1e-9} {
            error "$path: L of $instance is $l um, under the minimum gate length"
        }
        if {[dict exists $devices $instance]} {
            error "$path: $instance is defined twice"
        }
        dict set devices $instance [dict create model $model nets [lrange $nets 0 3] w $w l $l]
    }
    if {$name eq ""} {
        error "$path: no .subckt"
    }
    if {$inside} {
        error "$path: .subckt $name has no .ends"
    }
    return [dict create name $name ports $ports devices $devices]
}

proc ::dulvar::cdl::device {schematic instance} {
    set devices [dict get $schematic devices]
    if {![dict exists $devices $instance]} {
        error "[dict get $schematic name]: no device $instance in the schematic"
    }
    return [dict get $devices $instance]
}

proc ::dulvar::cdl::width {schematic instance} {
    return [dict get [device $schematic $instance] w]
}
