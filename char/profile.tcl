namespace eval ::dulvar::profile {
    variable columns {corner cell kind slew_ns points seconds}
}

proc ::dulvar::profile::usage {} {
    puts stderr "usage: profile.tcl PROFILE.csv ?--by slew?"
    exit 2
}

# rows of a characteriser's profile, each a dict of its columns
proc ::dulvar::profile::read {path} {
    variable columns
    if {![file readable $path]} {
        error "cannot read the profile '$path'"
    }
    set handle [open $path]
    set lines [split [string trimright [::read $handle] \n] \n]
    close $handle
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path: the first line is not '[join $columns ,]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields in '$line'"
        }
        set row [dict create]
        foreach name $columns field $fields {
            dict set row $name $field
        }
        if {![string is integer -strict [dict get $row points]] || ![string is double -strict [dict get $row seconds]]
                || [dict get $row seconds] < 0} {
            error "$path:$number: points and seconds must be numbers in '$line'"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path: no run"
    }
    return $rows
}

# runs, points and seconds summed by the columns named in `by`
proc ::dulvar::profile::totals {rows by} {
    set totals [dict create]
    foreach row $rows {
        set key [lmap name $by {dict get $row $name}]
        if {![dict exists $totals $key]} {
            dict set totals $key {0 0 0.0}
        }
        lassign [dict get $totals $key] runs points seconds
        dict set totals $key [list [incr runs] [expr {$points + [dict get $row points]}] \
                                  [expr {$seconds + [dict get $row seconds]}]]
    }
    return $totals
}

proc ::dulvar::profile::report {rows by} {
    set lines [list [format "%-40s %7s %10s %10s" [join $by " "] runs points seconds]]
    set totals [totals $rows $by]
    foreach key [lsort [dict keys $totals]] {
        lassign [dict get $totals $key] runs points seconds
        lappend lines [format "%-40s %7d %10d %10.1f" [join $key " "] $runs $points $seconds]
    }
    lassign [dict get [totals $rows {}] {}] runs points seconds
    lappend lines [format "%-40s %7d %10d %10.1f" all $runs $points $seconds]
    return $lines
}

proc ::dulvar::profile::main {argv} {
    if {[llength $argv] ni {1 3}} { usage }
    lassign $argv path flag by
    set grouping {corner kind}
    if {$flag ne ""} {
        if {$flag ne "--by" || $by ne "slew"} { usage }
        set grouping {corner kind slew_ns}
    }
    puts [join [report [read $path] $grouping] \n]
}

if {[info script] eq $::argv0} {
    if {[catch {::dulvar::profile::main $argv} message]} {
        puts stderr "profile: $message"
        exit 1
    }
    exit 0
}
