namespace eval ::dulvar::widths {}

proc ::dulvar::widths::t {name} {
    return [set ::dulvar::template::$name]
}

proc ::dulvar::widths::on_grid {value grid} {
    return [expr {abs($value / $grid - round($value / $grid)) < 1e-6}]
}

# widest single finger that the template's strip holds, before a cell's own limit
proc ::dulvar::widths::strip_limit {model} {
    if {$model eq [t nfet_model]} {
        set limit [expr {[t well_edge] - [t ndiff_to_nwell] - [t n_bottom]}]
    } else {
        set limit [expr {[t p_top] - [t well_edge] - [t nwell_enclosure]}]
    }
    return [expr {round($limit * 200.0) / 200.0}]
}

proc ::dulvar::widths::finger_count {width strip} {
    return [expr {max(1, int(ceil($width / $strip - 1e-9)))}]
}

# widths of count fingers on the 0.005 um grid that add up to width
proc ::dulvar::widths::finger_widths {width count} {
    set steps [expr {round($width / 0.005)}]
    set base [expr {$steps / $count}]
    set extra [expr {$steps % $count}]
    set fingers {}
    for {set i 0} {$i < $count} {incr i} {
        lappend fingers [expr {($base + ($i < $extra)) * 0.005}]
    }
    return $fingers
}

proc ::dulvar::widths::_number {text what} {
    if {![string is double -strict $text] || $text <= 0} {
        error "$what: '$text' is not a width in um"
    }
    return [expr {double($text)}]
}

# returns groups (name -> devices least most strip), runs (lists of group
# names) and owner (device -> group)
proc ::dulvar::widths::read {path schematic} {
    if {![file readable $path]} {
        error "cannot read widths file '$path'"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set devices [dict get $schematic devices]

    set groups [dict create]
    set runs {}
    set owner [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "$path:$number"
        if {[catch {llength $line}]} {
            error "$where: '$line' cannot be read"
        }
        set words $line
        switch -- [lindex $words 0] {
            group {
                if {[llength $words] < 4} {
                    error "$where: a group needs a name, a least and a most width"
                }
                lassign $words - name low high
                set options [lrange $words 4 end]
                if {[llength $options] % 2} {
                    error "$where: options come in pairs"
                }
                set members [list $name]
                set strip ""
                foreach {key value} $options {
                    switch -- $key {
                        -devices { set members $value }
                        -strip { set strip [_number $value "$where: strip of $name"] }
                        default { error "$where: unknown option '$key'" }
                    }
                }
                if {[dict exists $groups $name]} {
                    error "$where: group $name is given twice"
                }
                set low [_number $low "$where: least width of $name"]
                set high [_number $high "$where: most width of $name"]
                dict set groups $name [dict create devices $members least $low most $high strip $strip line $where]
                foreach device $members {
                    if {[dict exists $owner $device]} {
                        error "$where: $device is in $name and in [dict get $owner $device]"
                    }
                    dict set owner $device $name
                }
            }
            run {
                if {[llength $words] < 2} {
                    error "$where: a run names at least one group"
                }
                lappend runs [lrange $words 1 end]
            }
            default {
                error "$where: '[lindex $words 0]' is neither group nor run"
            }
        }
    }
    if {[dict size $groups] == 0} {
        error "$path: no width group"
    }

    dict for {device -} $devices {
        if {![dict exists $owner $device]} {
            error "$path: $device is in no width group"
        }
    }
    set placed [dict create]
    foreach run $runs {
        foreach name $run {
            if {![dict exists $groups $name]} {
                error "$path: run names $name, which is no group"
            }
            if {[dict exists $placed $name]} {
                error "$path: $name is in two runs"
            }
            dict set placed $name 1
        }
    }
    dict for {name group} $groups {
        if {![dict exists $placed $name]} {
            error "$path: group $name is in no run"
        }
        dict with group {
            set where $line
            if {$least > $most} {
                error "$where: $name runs from $least to $most um"
            }
            foreach value [list $least $most] {
                if {![on_grid $value 0.01]} {
                    error "$where: $value um is off the 0.01 um width grid"
                }
            }
            set models {}
            set shipped {}
            foreach device $devices {
                if {![dict exists $schematic devices $device]} {
                    error "$where: $device is not in the schematic"
                }
                lappend models [dict get $schematic devices $device model]
                lappend shipped [dict get $schematic devices $device w]
            }
            if {[llength [lsort -unique $models]] > 1} {
                error "$where: $name mixes [join [lsort -unique $models] { and }]"
            }
            set model [lindex $models 0]
            if {$least < [::dulvar::cdl::minimum $model] - 1e-9} {
                error "$where: $name starts at $least um, under the [::dulvar::cdl::minimum $model] um minimum of $model"
            }
            if {$strip eq ""} {
                set strip [strip_limit $model]
                dict set groups $name strip $strip
            } elseif {![on_grid $strip 0.005]} {
                error "$where: strip $strip um of $name is off the 0.005 um drawing grid"
            }
            foreach device $devices w $shipped {
                if {![on_grid $w 0.01]} {
                    error "$device: W = $w um is off the 0.01 um width grid"
                }
                if {$w < $least - 1e-9} {
                    error "$device: W = $w um is under the $least um least width of group $name"
                }
                if {$w > $most + 1e-9} {
                    error "$device: W = $w um is over the $most um most width of group $name"
                }
            }
            if {[llength [lsort -unique -real $shipped]] > 1} {
                error "$where: the devices of $name differ in width ([join $shipped {, }] um)"
            }

            # a width that needs one finger more than the strip holds, yet
            # splits into fingers under the minimum, cannot be drawn
            set count [finger_count $most $strip]
            for {set fingers 2} {$fingers <= $count} {incr fingers} {
                set gap_low [expr {($fingers - 1) * $strip}]
                set gap_high [expr {$fingers * [::dulvar::cdl::minimum $model]}]
                set first [expr {(floor($gap_low / 0.01 + 1e-6) + 1) * 0.01}]
                set last [expr {(ceil($gap_high / 0.01 - 1e-6) - 1) * 0.01}]
                if {max($first, $least) <= min($last, $most) + 1e-9} {
                    error "$where: $name reaches into the refused gap from [format %.2f $first] to\
                        [format %.2f $last] um, where $fingers fingers would be under the minimum of $model"
                }
            }
        }
    }
    return [dict create groups $groups runs $runs owner $owner]
}

# the range of a device's group: least most strip
proc ::dulvar::widths::range {widths device} {
    set group [dict get $widths groups [dict get $widths owner $device]]
    return [list [dict get $group least] [dict get $group most] [dict get $group strip]]
}
