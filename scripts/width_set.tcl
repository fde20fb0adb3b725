lassign $argv set folder
set cells [lrange $argv 2 end]
if {$set eq "" || $folder eq "" || $cells eq ""} {
    puts stderr "usage: width_set.tcl SET FOLDER CELL ..."
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root layout cdl.tcl]
source [file join $root layout widths.tcl]

set step 0.01

# the width of a group in the set, and whether its range held it back
proc place {set position width least most} {
    set up [expr {$position % 2 == 1}]
    switch -- $set {
        low { return [list $least 0] }
        high { return [list $most 0] }
        down { set wanted [expr {$width - $::step}] }
        up { set wanted [expr {$width + $::step}] }
        odd { set wanted [expr {$up ? $width + $::step : $width - $::step}] }
        even { set wanted [expr {$up ? $width - $::step : $width + $::step}] }
        default { error "unknown width set '$set'" }
    }
    set held [expr {min($most, max($least, $wanted))}]
    return [list $held [expr {abs($held - $wanted) > 1e-9}]]
}

proc rewrite {text instance width} {
    set pattern "(?mi)^(\\s*$instance\\s\[^\\n\]*?\\mW=)(\[^\\s\]+)"
    set count [regsub -all $pattern $text "\\1[format %.2f $width]" text]
    if {$count != 1} {
        error "$instance: found $count W= on its line, not one"
    }
    return $text
}

if {[catch {
    file mkdir [file join $folder cells]
    set report {}
    foreach cell $cells {
        set source [file join $root cells $cell $cell.cdl]
        set schematic [::dulvar::cdl::read $source]
        set handle [open $source]
        set text [read $handle]
        close $handle
        set ranges [file join $root cells $cell $cell.widths]
        if {[dict size [dict get $schematic devices]] > 0} {
            set widths [::dulvar::widths::read $ranges $schematic]
            foreach run [dict get $widths runs] {
                set position 0
                set previous ""
                foreach name $run {
                    incr position
                    set group [dict get $widths groups $name]
                    set first [lindex [dict get $group devices] 0]
                    set width [dict get $schematic devices $first w]
                    lassign [place $set $position $width [dict get $group least] [dict get $group most]] new held
                    foreach device [dict get $group devices] {
                        set text [rewrite $text $device $new]
                    }
                    set note [expr {$held ? "held by its range" : ""}]
                    if {$previous ne "" && abs($previous - $new) < 1e-9 && $set in {odd even}} {
                        set note [string trim "$note, equal to its neighbour" ", "]
                    }
                    lappend report [format "%-16s %-6s %5.2f %5.2f  %s" $cell $name $width $new $note]
                    set previous $new
                }
            }
        }
        set handle [open [file join $folder cells $cell.cdl] w]
        puts -nonewline $handle $text
        close $handle
    }
    set handle [open [file join $folder report.txt] w]
    puts $handle "width set $set: cell, group, shipped and set width in um, and what held a group back"
    puts $handle [join $report \n]
    close $handle
} message]} {
    puts stderr "width_set.tcl: $message"
    exit 1
}
