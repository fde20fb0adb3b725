set here [file dirname [file normalize [info script]]]
foreach part {corners liberty_read} {
    source [file join $here $part.tcl]
}

namespace eval ::dulvar::char {}

# min_pulse_width of a cell's pin at the library's fastest slew, in ns;
# returns the width and that slew
proc ::dulvar::char::fastest_pulse {path cell pin} {
    set library [::dulvar::liberty::read $path]
    set owner [::dulvar::liberty::group [::dulvar::liberty::group $library cell $cell] pin $pin]
    if {[catch {::dulvar::liberty::timing $owner $pin min_pulse_width} timing]} {
        error "$path: $cell $timing"
    }
    set table [::dulvar::liberty::group $timing rise_constraint]
    set slews [::dulvar::liberty::index $table 1]
    set row [lindex [::dulvar::liberty::values $table] 0]
    if {[llength $row] != [llength $slews] || ![llength $slews]} {
        error "$path: $cell pin $pin has [llength $row] pulse widths for [llength $slews] slews"
    }
    set fastest [lsearch -exact -real $slews [tcl::mathfunc::min {*}$slews]]
    return [list [lindex $row $fastest] [lindex $slews $fastest]]
}

# the greatest of those widths over several libraries: width, slew, library
proc ::dulvar::char::greatest_pulse {paths cell pin} {
    if {![llength $paths]} {
        error "no Liberty file to take the pulse width from"
    }
    set best ""
    foreach path $paths {
        lassign [fastest_pulse $path $cell $pin] width slew
        if {$best eq "" || $width > [lindex $best 0]} {
            set best [list $width $slew $path]
        }
    }
    return $best
}

# the Liberty file of every slow corner of a limits file
proc ::dulvar::char::slow_libraries {limits folder} {
    set paths {}
    foreach corner [corners $limits] {
        if {[dict get $corner process] eq "ss"} {
            lappend paths [file join $folder dulvar_[dict get $corner name].lib]
        }
    }
    if {![llength $paths]} {
        error "$limits: no slow corner"
    }
    return $paths
}

# the deck's pulse and ramp lines from the committed slow libraries
if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: write_pulse.tcl LIMITS LIBRARY_FOLDER"
        exit 2
    }
    if {[catch {
        lassign [::dulvar::char::greatest_pulse [::dulvar::char::slow_libraries {*}$argv] dulvar_latch_1 GATE] \
            width slew path
        puts "* min_pulse_width of dulvar_latch_1 in [file tail $path]"
        puts ".param write_pulse = ${width}n"
        puts ".param ramp = '${slew}n / 0.6'"
    } message]} {
        puts stderr "write_pulse: $message"
        exit 1
    }
}
