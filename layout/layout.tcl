# the caller names the cell's sources; frame starts each cell's state
namespace eval ::dulvar::layout {
    variable schematic_path ""
    variable widths_path ""
}

proc ::dulvar::layout::t {name} {
    return [set ::dulvar::template::$name]
}

proc ::dulvar::layout::internal {value} {
    return [expr {round($value * 200.0)}]
}

proc ::dulvar::layout::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc ::dulvar::layout::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# every painted rectangle is kept, with its net where it has one, so that
# later steps can find room and the frame can take its width
proc ::dulvar::layout::rect {layer x1 y1 x2 y2 {net ""}} {
    variable shapes
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    set box [lmap value [list $x1 $y1 $x2 $y2] {grid $value}]
    box {*}[lmap value $box {um $value}]
    paint $layer
    lappend shapes [list $layer $net {*}$box]
}

proc ::dulvar::layout::hints {layer boxes} {
    variable hinted
    set values {}
    foreach value $boxes {
        lappend values [internal $value]
    }
    property MASKHINTS_$layer [join $values]
    lappend hinted $layer
}

# row frame

proc ::dulvar::layout::frame {cell {class ""}} {
    variable schematic_path
    variable widths_path
    variable name $cell
    variable schematic [::dulvar::cdl::read $schematic_path]
    variable widths {}
    variable columns [dict create]
    variable runs {}
    variable shapes {}
    variable pins {}
    variable hinted {}
    variable cuts {}
    variable sites 0
    variable width 0
    if {[dict get $schematic name] ne $cell} {
        error "$schematic_path holds [dict get $schematic name], not $cell"
    }
    if {[dict size [dict get $schematic devices]] > 0} {
        set widths [::dulvar::widths::read $widths_path $schematic]
    }

    load $cell
    property LEFclass [expr {$class eq "" ? "CORE" : "CORE $class"}]
    property LEFsite [t site_name]
    property LEFsymmetry "X Y"
}

# only a cell with no device gives its own size
proc ::dulvar::layout::sites {count} {
    variable schematic
    variable width
    if {[dict size [dict get $schematic devices]] > 0} {
        error "[dict get $schematic name] has devices, so its columns set its width"
    }
    variable sites $count
    set width [expr {$count * [t site_width]}]
}

# half the spacing of each layer, kept from the cell's sides
proc ::dulvar::layout::_margin {layer} {
    switch -- $layer {
        ndiff - pdiff { return [expr {[t diff_spacing] / 2.0}] }
        poly { return [expr {[t poly_spacing] / 2.0}] }
        locali { return [expr {[t li1_spacing] / 2.0}] }
        metal1 { return [expr {[t met1_spacing] / 2.0}] }
    }
    return ""
}

# the right side that the shapes drawn so far need
proc ::dulvar::layout::_extent {} {
    variable shapes
    set extent 0.0
    foreach shape $shapes {
        lassign $shape layer net x1 y1 x2 y2
        set margin [_margin $layer]
        if {$margin eq ""} continue
        set extent [expr {max($extent, $x2 + $margin)}]
    }
    return $extent
}

proc ::dulvar::layout::cell_width {} {
    variable sites
    variable width
    if {$sites > 0} {
        return $width
    }
    set site [t site_width]
    return [expr {max(1, int(ceil([_extent] / $site - 1e-6))) * $site}]
}

proc ::dulvar::layout::finish {} {
    variable name
    variable shapes
    variable sites
    variable width
    variable hinted
    variable pins
    set width [cell_width]
    set sites [expr {round($width / [t site_width])}]
    foreach shape $shapes {
        lassign $shape layer net x1 y1 x2 y2
        set margin [_margin $layer]
        if {$margin ne "" && $x1 < $margin - 1e-6} {
            error "$name: $layer at x = $x1 um lies within $margin um of the left side"
        }
        if {$margin ne "" && $x2 > $width - $margin + 1e-6} {
            error "$name: $layer at x = $x2 um lies within $margin um of the right side"
        }
    }

    set height [t row_height]
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    set metal [expr {[t rail_met1_width] / 2.0}]
    set local [expr {[t rail_li1_width] / 2.0}]
    foreach {net y} [list VGND 0 VPWR $height] {
        rect metal1 0 [expr {$y - $metal}] $width [expr {$y + $metal}] $net
        rect locali 0 [expr {$y - $local}] $width [expr {$y + $local}] $net
        for {set i 0} {$i < $sites} {incr i} {
            square viali [track_x $i] $y [t mcon_size]
        }
        port_label $net metal1 0 [expr {$y - $metal}] $width [expr {$y + $metal}]
    }

    set edge [t well_edge]
    set over [t well_overhang]
    rect nwell -$over $edge [expr {$width + $over}] [expr {$height + $over}]
    set over [t implant_overhang]
    if {"NSDM" ni $hinted} { hints NSDM [list 0 -$over $width $edge] }
    if {"PSDM" ni $hinted} { hints PSDM [list 0 $edge $width [expr {$height + $over}]] }
    hints STDCELL [list 0 0 $width $height]
    variable cuts
    if {$cuts ne ""} {
        hints NPC [concat {*}$cuts]
    }

    foreach pin $pins {
        set net [lindex $pin 0]
        set count [llength [access_points $net]]
        if {$count < 2} {
            error "$name: pin $net has $count on-grid access point[expr {$count == 1 ? "" : "s"}], fewer than two"
        }
    }
    return $sites
}

# port numbers follow the schematic's .subckt line
proc ::dulvar::layout::port_label {net layer x1 y1 x2 y2} {
    variable schematic
    set index [lsearch -exact [dict get $schematic ports] $net]
    if {$index < 0} {
        error "$net is not a port of [dict get $schematic name]"
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make [expr {$index + 1}]
    switch -- $net {
        VPWR { port use power; port class bidirectional; port shape abutment }
        VGND { port use ground; port class bidirectional; port shape abutment }
        default {
            port use signal
            port class [direction $net]
        }
    }
}

proc ::dulvar::layout::direction {net} {
    variable schematic
    foreach device [dict values [dict get $schematic devices]] {
        lassign [dict get $device nets] drain gate source
        if {$net eq $drain || $net eq $source} {
            return output
        }
    }
    return input
}

# wires

proc ::dulvar::layout::square {layer x y size {net ""}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
}

# manhattan wire through the given points, square ends
proc ::dulvar::layout::wire {layer net wire_width points} {
    set half [expr {$wire_width / 2.0}]
    if {[llength $points] == 2} {
        lassign $points x y
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
        return
    }
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}] $net
    }
}

proc ::dulvar::layout::li {net args} {
    wire locali $net [t li1_width] $args
}

proc ::dulvar::layout::m1 {net args} {
    wire metal1 $net [t met1_width] $args
}

proc ::dulvar::layout::poly {net args} {
    wire poly $net [t poly_width] $args
}

# a tall pad runs along y and a wide one along x, for poly and li1 apart
proc ::dulvar::layout::poly_contact {net x y {poly_shape tall} {li_shape ""}} {
    if {$li_shape eq ""} {
        set li_shape $poly_shape
    }
    set c [expr {[t contact_size] / 2.0}]
    set side [expr {$c + [t poly_contact_enclosure]}]
    set end [expr {$c + [t poly_contact_end]}]
    if {$poly_shape eq "tall"} {
        rect poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}] $net
    } else {
        rect poly [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}] $net
    }
    set end [expr {$c + [t li1_contact_end]}]
    if {$li_shape eq "tall"} {
        rect locali [expr {$x - $c}] [expr {$y - $end}] [expr {$x + $c}] [expr {$y + $end}] $net
    } else {
        rect locali [expr {$x - $end}] [expr {$y - $c}] [expr {$x + $end}] [expr {$y + $c}] $net
    }
    square polycont $x $y [t contact_size] $net
}

# A nitride cut over a group of poly contacts, added to the cuts that Magic
# grows around each one. Magic bridges three or more close cuts into shapes
# with narrow notches, which one rectangle over the group avoids.
proc ::dulvar::layout::cut {x1 y1 x2 y2} {
    variable cuts
    lappend cuts [lmap value [list $x1 $y1 $x2 $y2] {grid $value}]
}

# the met1 pad is longest along x
proc ::dulvar::layout::mcon {net x y} {
    set c [expr {[t mcon_size] / 2.0}]
    set along [expr {$c + [t met1_mcon_end]}]
    set across [expr {$c + [t met1_mcon_enclosure]}]
    square locali $x $y [t mcon_size] $net
    rect metal1 [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}] $net
    square viali $x $y [t mcon_size] $net
}

# x of met2 track i and y of met1 track j
proc ::dulvar::layout::track_x {i} {
    return [expr {[t met2_offset] + $i * [t met2_pitch]}]
}

proc ::dulvar::layout::track_y {j} {
    return [expr {[t met1_offset] + $j * [t met1_pitch]}]
}

# the met1 track at or above y, and at or below it
proc ::dulvar::layout::track_above {y} {
    return [expr {int(ceil(($y - [t met1_offset]) / [t met1_pitch] - 1e-6))}]
}

proc ::dulvar::layout::track_below {y} {
    return [expr {int(floor(($y - [t met1_offset]) / [t met1_pitch] + 1e-6))}]
}

# room between the strips

# top of the n diffusion, and bottom of the p diffusion, over x1 to x2
proc ::dulvar::layout::n_edge {x1 x2} {
    return [_edge ndiff 1 $x1 $x2]
}

proc ::dulvar::layout::p_edge {x1 x2} {
    return [_edge pdiff 0 $x1 $x2]
}

proc ::dulvar::layout::_edge {layer top x1 x2} {
    variable shapes
    set edge [expr {$top ? [t n_bottom] : [t p_top]}]
    foreach shape $shapes {
        lassign $shape kind net sx1 sy1 sx2 sy2
        if {$kind eq $layer && $sx2 > $x1 + 1e-6 && $sx1 < $x2 - 1e-6} {
            set edge [expr {$top ? max($edge, $sy2) : min($edge, $sy1)}]
        }
    }
    return $edge
}

# lowest and highest centre of a poly contact at x that keeps its spacing
# to both diffusions
proc ::dulvar::layout::contact_low {x} {
    set c [expr {[t contact_size] / 2.0}]
    set reach [expr {$c + [t poly_contact_to_ndiff]}]
    return [expr {[n_edge [expr {$x - $reach}] [expr {$x + $reach}]] + $reach}]
}

proc ::dulvar::layout::contact_high {x} {
    set c [expr {[t contact_size] / 2.0}]
    set reach [expr {$c + [t poly_contact_to_pdiff]}]
    return [expr {[p_edge [expr {$x - $reach}] [expr {$x + $reach}]] - $reach}]
}

# stops the build where the band between the strips is too narrow
proc ::dulvar::layout::fits {what low high} {
    variable name
    if {$low > $high + 1e-6} {
        error "$name: $what needs y >= [format %.3f $low] um but y <= [format %.3f $high] um"
    }
}

# the other nets' li1 that comes within spacing of x1..x2, as y ranges
# that a shape of width (x1..x2) must keep clear of
proc ::dulvar::layout::_li_blocked {net x1 x2} {
    variable shapes
    set space [t li1_spacing]
    set blocked [list [list -1.0 [expr {[t rail_li1_width] / 2.0 + $space}]] \
        [list [expr {[t row_height] - [t rail_li1_width] / 2.0 - $space}] 10.0]]
    foreach shape $shapes {
        lassign $shape layer other sx1 sy1 sx2 sy2
        if {$layer ne "locali" || $other eq $net} continue
        if {$sx2 + $space > $x1 + 1e-6 && $sx1 - $space < $x2 - 1e-6} {
            lappend blocked [list [expr {$sy1 - $space}] [expr {$sy2 + $space}]]
        }
    }
    return $blocked
}

proc ::dulvar::layout::_clear {blocked y1 y2} {
    foreach range $blocked {
        lassign $range low high
        if {$y2 > $low + 1e-6 && $y1 < $high - 1e-6} {
            return 0
        }
    }
    return 1
}

# pins

# A pin is a vertical li1 strip on the met2 track nearest x that has room,
# covering up to four met1 tracks around the middle of the net's li1 at x.
# It overlaps that li1 or joins it with li1 of its own.
proc ::dulvar::layout::pin {net x} {
    variable name
    variable pins
    variable shapes
    set c [expr {[t li1_width] / 2.0}]
    set low ""
    set high ""
    foreach shape $shapes {
        lassign $shape layer other sx1 sy1 sx2 sy2
        if {$layer ne "locali" || $other ne $net || $sx1 > $x + 1e-6 || $sx2 < $x - 1e-6} continue
        set low [expr {$low eq "" ? $sy1 : min($low, $sy1)}]
        set high [expr {$high eq "" ? $sy2 : max($high, $sy2)}]
    }
    if {$low eq ""} {
        error "$name: no li1 of $net at x = [format %.3f $x] um to hang its pin on"
    }
    set middle [expr {($low + $high) / 2.0}]
    set right [expr {[cell_width] - [t li1_spacing] / 2.0}]
    set candidates {}
    for {set i 0} {[track_x $i] + $c <= $right + 1e-6} {incr i} {
        lappend candidates [list $i [expr {abs([track_x $i] - $x)}]]
    }
    foreach candidate [lsort -real -index 1 $candidates] {
        set i [lindex $candidate 0]
        set tx [track_x $i]
        set blocked [_li_blocked $net [expr {$tx - $c}] [expr {$tx + $c}]]
        set free {}
        for {set j [t first_track]} {$j <= [t last_track]} {incr j} {
            set y [track_y $j]
            if {[_clear $blocked [expr {$y - $c}] [expr {$y + $c}]]} {
                lappend free $j
            }
        }
        set direct [expr {abs($tx - $x) < [t li1_width] - 1e-6}]

        # start from the free track nearest the middle, then grow both ways
        set best ""
        foreach j $free {
            set y [track_y $j]
            if {!$direct && ($y < $low + $c - 1e-6 || $y > $high - $c + 1e-6)} continue
            if {$best eq "" || abs($y - $middle) < abs([track_y $best] - $middle)} {
                set best $j
            }
        }
        if {$best eq ""} continue
        if {$direct && ([track_y $best] + $c < $low || [track_y $best] - $c > $high)} continue
        set first $best
        set last $best
        while {$last - $first < 3} {
            set up [expr {$last + 1}]
            set down [expr {$first - 1}]
            set can_up [expr {$up in $free}]
            set can_down [expr {$down in $free}]
            if {!$can_up && !$can_down} break
            if {$can_up && (!$can_down || abs([track_y $up] - $middle) <= abs([track_y $down] - $middle))} {
                set last $up
            } else {
                set first $down
            }
        }
        set box [list [expr {$tx - $c}] [expr {[track_y $first] - $c}] [expr {$tx + $c}] [expr {[track_y $last] + $c}]]

        # a pin closer than the li1 spacing beside its net is joined over
        # their whole common height, so that no slot opens between them
        set joint ""
        if {!$direct} {
            set x1 [expr {min($x, $tx)}]
            set x2 [expr {max($x, $tx)}]
            if {abs($tx - $x) < 2 * [t li1_width] - 1e-6} {
                set y1 [expr {max([lindex $box 1], $low)}]
                set y2 [expr {min([lindex $box 3], $high)}]
            } else {
                set y1 [expr {[track_y $best] - $c}]
                set y2 [expr {[track_y $best] + $c}]
                if {[_crowded $net [list $x1 $y1 $x2 $y2]]} continue
            }
            if {![_clear [_li_blocked $net $x1 $x2] $y1 $y2]} continue
            set joint [list $x1 $y1 $x2 $y2]
        }
        if {[llength [_points $net $box]] < 2} continue

        rect locali {*}$box $net
        port_label $net locali {*}$box
        lappend pins [list $net {*}$box]
        if {$joint ne ""} {
            rect locali {*}$joint $net
        }
        return $tx
    }
    error "$name: no met2 track near x = [format %.3f $x] um has room for pin $net with two access points"
}

# a wire that comes within the li1 spacing of its own net's li1 without
# meeting it leaves a slot that the rules refuse
proc ::dulvar::layout::_crowded {net box} {
    variable shapes
    foreach shape $shapes {
        lassign $shape layer other
        if {$layer ne "locali" || $other ne $net} continue
        set distance [_distance $box [lrange $shape 2 end]]
        if {$distance > 1e-6 && $distance < [t li1_spacing] - 1e-6} {
            return 1
        }
    }
    return 0
}

# An access point is a crossing of a met2 and a met1 track inside a pin
# where an mcon fits in the pin's li1 and its met1 pad keeps the met1
# spacing from the cell's own met1 and from every other pin's pads.
proc ::dulvar::layout::access_points {net} {
    variable pins
    foreach pin $pins {
        if {[lindex $pin 0] eq $net} {
            return [_points $net [lrange $pin 1 end]]
        }
    }
    error "no pin $net"
}

proc ::dulvar::layout::_pads {box} {
    lassign $box x1 y1 x2 y2
    set c [expr {[t mcon_size] / 2.0}]
    set along [expr {$c + [t met1_mcon_end]}]
    set across [expr {$c + [t met1_mcon_enclosure]}]
    set pads {}
    for {set i 0} {[track_x $i] - $c < $x2 + 1e-6} {incr i} {
        set x [track_x $i]
        if {$x - $c < $x1 - 1e-6 || $x + $c > $x2 + 1e-6} continue
        for {set j [t first_track]} {$j <= [t last_track]} {incr j} {
            set y [track_y $j]
            if {$y - $c < $y1 - 1e-6 || $y + $c > $y2 + 1e-6} continue
            lappend pads [list $i $j [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]]
        }
    }
    return $pads
}

proc ::dulvar::layout::_distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

proc ::dulvar::layout::_points {net box} {
    variable shapes
    variable pins
    set metal [expr {[t rail_met1_width] / 2.0}]
    set height [t row_height]
    set others [list [list -100.0 -$metal 100.0 $metal] \
        [list -100.0 [expr {$height - $metal}] 100.0 [expr {$height + $metal}]]]
    foreach shape $shapes {
        if {[lindex $shape 0] eq "metal1"} {
            lappend others [lrange $shape 2 end]
        }
    }
    foreach pin $pins {
        if {[lindex $pin 0] eq $net} continue
        foreach pad [_pads [lrange $pin 1 end]] {
            lappend others [lrange $pad 2 end]
        }
    }
    set points {}
    foreach pad [_pads $box] {
        set clear 1
        foreach other $others {
            if {[_distance [lrange $pad 2 end] $other] < [t met1_spacing] - 1e-6} {
                set clear 0
                break
            }
        }
        if {$clear} {
            lappend points [lrange $pad 0 1]
        }
    }
    return $points
}

# device columns

proc ::dulvar::layout::device {instance} {
    variable schematic
    return [::dulvar::cdl::device $schematic $instance]
}

proc ::dulvar::layout::gate_net {instance} {
    return [lindex [dict get [device $instance] nets] 1]
}

proc ::dulvar::layout::_terminals {instance} {
    lassign [dict get [device $instance] nets] drain gate source
    return [list $drain $source]
}

# items: {contact NAME PTYPE NTYPE ?option value ...?} with types rail, net
# or open, and options -left and -right (least distance from the centre of
# the gate on that side), -side band|rail (where a net contact's stack
# starts), -most N (contacts per strip), -pnet and -nnet (the net, where the
# devices leave it open); {gate NAME PINSTANCE NINSTANCE ?split?}; {break}
proc ::dulvar::layout::_columns {items} {
    variable columns [dict create]
    variable runs {}

    # parse
    set list {}
    foreach item $items {
        switch -- [lindex $item 0] {
            contact {
                if {[llength $item] < 4} {
                    error "contact needs a name and two types: $item"
                }
                lassign $item - name ptype ntype
                set column [dict create kind contact name $name p $ptype n $ntype \
                    left 0.0 right 0.0 side band most 0 pnet "" nnet ""]
                foreach type [list $ptype $ntype] {
                    if {$type ni {rail net open}} {
                        error "contact $name: '$type' is not rail, net or open"
                    }
                }
                set options [lrange $item 4 end]
                if {[llength $options] % 2} {
                    error "contact $name: options come in pairs"
                }
                foreach {key value} $options {
                    switch -- $key {
                        -left - -right - -most {
                            if {![string is double -strict $value] || $value < 0} {
                                error "contact $name: $key '$value' is not a length or count"
                            }
                            dict set column [string range $key 1 end] $value
                        }
                        -pnet - -nnet {
                            dict set column [string range $key 1 end] $value
                        }
                        -side {
                            if {$value ni {band rail}} {
                                error "contact $name: '$value' is neither band nor rail"
                            }
                            dict set column side $value
                        }
                        default { error "contact $name: unknown option '$key'" }
                    }
                }
                lappend list $column
            }
            gate {
                lassign $item - name pinst ninst split
                if {$split ni {"" split}} {
                    error "gate $name: '$split' is not split"
                }
                lappend list [dict create kind gate name $name pinst $pinst ninst $ninst \
                    split [expr {$split eq "split"}]]
            }
            break {
                lappend list [dict create kind break]
            }
            default { error "unknown column item '$item'" }
        }
    }

    # split the list into runs, each a contact, then gate and contact in turn
    set current {}
    set parsed {}
    foreach column [concat $list [list [dict create kind break]]] {
        if {[dict get $column kind] ne "break"} {
            lappend current $column
            continue
        }
        if {$current eq ""} continue
        set kinds [lmap column $current {dict get $column kind}]
        if {[lindex $kinds 0] ne "contact" || [lindex $kinds end] ne "contact"} {
            error "a diffusion run must begin and end with a contact: [lmap c $current {dict get $c name}]"
        }
        for {set k 1} {$k < [llength $kinds]} {incr k} {
            if {[lindex $kinds $k] eq [lindex $kinds $k-1]} {
                set first [dict get [lindex $current $k-1] name]
                set second [dict get [lindex $current $k] name]
                if {[lindex $kinds $k] eq "gate"} {
                    error "$second follows $first with no contact column between them"
                }
                error "contacts $first and $second have no gate between them"
            }
        }
        lappend parsed $current
        set current {}
    }

    foreach run $parsed {
        lappend runs [_fingers $run]
    }
    foreach run $runs {
        _nets $run
    }
    _check_runs
    _place
    return $columns
}

# where the columns would go, with nothing painted, for wiring that needs
# room that only the positions tell
proc ::dulvar::layout::positions {items} {
    variable columns
    variable runs
    set placed [_columns $items]
    set columns [dict create]
    set runs {}
    return $placed
}

proc ::dulvar::layout::columns {items} {
    variable columns
    variable runs
    _columns $items
    foreach run $runs {
        foreach side {n p} {
            _strip $side $run
        }
        foreach name $run {
            if {[dict get $columns $name kind] eq "gate"} {
                _gate_poly $name
            }
        }
        _straps $run
    }
    return $columns
}

# a gate wider than its strip becomes fingers that share diffusion, and the
# contacts between them take the outer nets in turn
proc ::dulvar::layout::_fingers {run} {
    variable columns
    variable widths
    variable schematic
    set names {}
    set count [llength $run]
    for {set k 0} {$k < $count} {incr k} {
        set column [lindex $run $k]
        set name [dict get $column name]
        if {[dict exists $columns $name]} {
            error "column $name is given twice"
        }
        if {[dict get $column kind] eq "contact"} {
            dict set columns $name $column
            lappend names $name
            continue
        }
        set right [lindex $run $k+1]
        if {[dict exists $columns [dict get $right name]]} {
            error "column [dict get $right name] is given twice"
        }
        set left [lindex $run $k-1]
        set stacked {}
        foreach side {p n} {
            dict set stacked $side [expr {"open" in [list [dict get $left $side] [dict get $right $side]]}]
        }
        set unfingered [expr {[dict get $stacked p] || [dict get $stacked n] || [dict get $column split]}]
        set pinst [dict get $column pinst]
        set ninst [dict get $column ninst]
        set fingers 1
        set sizes [dict create]
        foreach side {p n} instance [list $pinst $ninst] {
            _drawable $instance
            set w [::dulvar::cdl::width $schematic $instance]
            lassign [::dulvar::widths::range $widths $instance] least most strip
            if {$unfingered && $most > $strip + 1e-9} {
                if {[dict get $stacked $side]} {
                    set why "is in a series stack"
                } elseif {[dict get $column split]} {
                    set why "has a split gate"
                } else {
                    set why "shares its gate with a device in a series stack"
                }
                error "$instance $why, so its range must stop at its $strip um strip limit, yet it reaches $most um"
            }
            set minimum [::dulvar::cdl::minimum [dict get [device $instance] model]]
            dict set sizes $side [list $w $least $most $strip $minimum]
            set fingers [expr {max($fingers, [::dulvar::widths::finger_count $w $strip])}]
        }

        # every pair of widths in the two ranges must split into legal fingers
        foreach side {p n} other {n p} instance [list $pinst $ninst] {
            lassign [dict get $sizes $side] w least most strip minimum
            lassign [dict get $sizes $other] - - other_most other_strip
            set most_fingers [::dulvar::widths::finger_count $other_most $other_strip]
            if {$least / $most_fingers < $minimum - 1e-9} {
                error "$instance at its least width of $least um would take $most_fingers fingers, under the\
                    $minimum um minimum, so the ranges of $pinst and $ninst cannot share a finger count"
            }
        }

        set pwidths [::dulvar::widths::finger_widths [lindex [dict get $sizes p] 0] $fingers]
        set nwidths [::dulvar::widths::finger_widths [lindex [dict get $sizes n] 0] $fingers]
        foreach f [::dulvar::layout::_range 1 $fingers] {
            set finger_name [expr {$f == 1 ? $name : "$name.$f"}]
            dict set columns $finger_name [dict replace $column name $finger_name finger $f fingers $fingers \
                first $name wp [lindex $pwidths $f-1] wn [lindex $nwidths $f-1]]
            lappend names $finger_name
            set outer [expr {$f % 2 ? $right : $left}]
            if {$f == 1} {
                dict set columns [dict get $right name] $right
                lappend names [dict get $right name]
                continue
            }
            # a margin or contact limit made for wiring beside the first
            # finger is not repeated
            set copy_name "[dict get $outer name].$f"
            dict set columns $copy_name [dict replace $outer name $copy_name copy_of [dict get $outer name] \
                left 0.0 right 0.0 most 0]
            lappend names $copy_name
        }
        if {$fingers % 2 == 0 && $k + 2 < $count} {
            error "$name takes $fingers fingers inside a run; an even count must end its run"
        }
        incr k
    }
    return $names
}

proc ::dulvar::layout::_range {first last} {
    set values {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend values $i
    }
    return $values
}

# the net of each contact on each strip, from the rails and the devices
# between them; a contact whose net no device fixes must name it
proc ::dulvar::layout::_nets {run} {
    variable columns
    variable schematic
    foreach side {p n} rail {VPWR VGND} {
        set nets [dict create]
        foreach name $run {
            set column [dict get $columns $name]
            if {[dict get $column kind] ne "contact"} continue
            set given [dict get $column ${side}net]
            if {[dict get $column $side] eq "rail"} {
                set given $rail
            }
            if {$given ne ""} {
                dict set nets $name $given
            }
        }
        set changed 1
        while {$changed} {
            set changed 0
            for {set k 1} {$k < [llength $run]} {incr k 2} {
                set gate [dict get $columns [lindex $run $k]]
                set terminals [_terminals [dict get $gate ${side}inst]]
                set left [lindex $run $k-1]
                set right [lindex $run $k+1]
                foreach one [list $left $right] other [list $right $left] {
                    if {[dict exists $nets $one] && ![dict exists $nets $other]} {
                        set rest [lsearch -all -inline -not -exact $terminals [dict get $nets $one]]
                        if {[llength $rest] == 1} {
                            dict set nets $other [lindex $rest 0]
                            set changed 1
                        }
                    }
                }
            }
        }
        for {set k 0} {$k < [llength $run]} {incr k 2} {
            set name [lindex $run $k]
            if {![dict exists $nets $name]} {
                error "contact $name: no device fixes its $side net; give it with -${side}net"
            }
        }
        for {set k 1} {$k < [llength $run]} {incr k 2} {
            set instance [dict get $columns [lindex $run $k] ${side}inst]
            set between [lsort [list [dict get $nets [lindex $run $k-1]] [dict get $nets [lindex $run $k+1]]]]
            if {$between ne [lsort [_terminals $instance]]} {
                error "$instance lies between contacts on [join $between { and }], yet joins [join [lsort [_terminals $instance]] { and }]"
            }
        }
        dict for {name net} $nets {
            set type [dict get $columns $name $side]
            if {$type ne "rail" && $net eq $rail} {
                error "contact $name: a $type contact on the $side strip cannot carry $net"
            }
            if {$type eq "open" && ($net in [dict get $schematic ports] || [_uses $net] > 2)} {
                error "contact $name: $net is left open, yet it reaches more than two devices or a port"
            }
            dict set columns $name ${side}net $net
        }
    }
}

proc ::dulvar::layout::_uses {net} {
    variable schematic
    set count 0
    foreach device [dict values [dict get $schematic devices]] {
        foreach terminal [dict get $device nets] {
            if {$terminal eq $net} {
                incr count
            }
        }
    }
    return $count
}

# the runs of the widths file must follow the gates along each strip
proc ::dulvar::layout::_check_runs {} {
    variable columns
    variable runs
    variable widths
    variable name
    set drawn {}
    foreach run $runs {
        foreach side {p n} {
            set groups {}
            foreach column $run {
                if {[dict get $columns $column kind] ne "gate"} continue
                set group [dict get $widths owner [dict get $columns $column ${side}inst]]
                if {[lindex $groups end] ne $group} {
                    lappend groups $group
                }
            }
            lappend drawn $groups
        }
    }
    set stated [dict get $widths runs]
    if {[lsort $drawn] ne [lsort $stated]} {
        error "$name: the runs of the widths file ([join [lmap run $stated {join $run { }}] {; }]) do not follow\
            the strips ([join [lmap run $drawn {join $run { }}] {; }])"
    }
}

# x of every column: gates at their spacing, contacts between them
proc ::dulvar::layout::_place {} {
    variable columns
    variable runs
    set c [expr {[t contact_size] / 2.0}]
    set length [t gate_length]
    set standard [expr {[t contact_to_gate] + $c + $length / 2.0}]
    set edge [expr {[t diff_edge_margin] - [t diff_spacing]}]
    foreach run $runs {
        set x [_snap [expr {$edge + [t diff_spacing] + [t diff_contact_end] + $c}]]
        dict set columns [lindex $run 0] x $x
        set previous ""
        for {set k 1} {$k < [llength $run]} {incr k 2} {
            set contact [dict get $columns [lindex $run $k-1]]
            set gate [dict get $columns [lindex $run $k]]
            set contacted [_contacted $contact]
            set before [expr {$contacted ? max($standard, [dict get $contact right]) : [dict get $contact right]}]
            if {$previous eq ""} {
                set x [_snap [expr {[dict get $contact x] + $before}]]
            } else {
                set after [expr {$contacted ? max($standard, [dict get $contact left]) : [dict get $contact left]}]
                set low [expr {[dict get $previous x] + $after}]
                set x [_snap [expr {max([dict get $previous x] + $length + [_gap $previous $gate $contact],
                                        $low + $before)}]]
                set middle [expr {($low + $x - $before) / 2.0}]
                dict set columns [lindex $run $k-1] x [expr {floor($middle / 0.005 + 1e-6) * 0.005}]
            }
            dict set columns [lindex $run $k] x $x
            set previous [dict get $columns [lindex $run $k]]
        }
        set last [dict get $columns [lindex $run end]]
        set x [_snap [expr {[dict get $previous x] + max($standard, [dict get $last left])}]]
        dict set columns [lindex $run end] x $x
        set edge [expr {$x + $c + [t diff_contact_end]}]
    }
}

proc ::dulvar::layout::_contacted {column} {
    return [expr {[dict get $column p] ne "open" || [dict get $column n] ne "open"}]
}

# a change of width needs the diffusion overhang beyond the wide gate and the
# poly spacing to the narrow one
proc ::dulvar::layout::_gap {left right between} {
    set gap [expr {[_contacted $between] ? 2 * [t contact_to_gate] + [t contact_size] : [t poly_spacing]}]
    foreach side {p n} {
        if {abs([dict get $left w$side] - [dict get $right w$side]) > 1e-9} {
            set gap [expr {max($gap, [t diff_overhang] + [t poly_to_diff])}]
        }
    }
    return $gap
}

# snaps up to the 0.005 um grid, so that no distance is shortened
proc ::dulvar::layout::_snap {x} {
    return [expr {ceil($x / 0.005 - 1e-6) * 0.005}]
}

proc ::dulvar::layout::_span {side w} {
    if {$side eq "n"} {
        return [list [t n_bottom] [expr {[t n_bottom] + $w}]]
    }
    return [list [expr {[t p_top] - $w}] [t p_top]]
}

proc ::dulvar::layout::_strip {side run} {
    variable columns
    set c [expr {[t contact_size] / 2.0}]
    set half [expr {[t gate_length] / 2.0}]
    set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set names [lmap name $run {expr {[dict get $columns $name kind] eq "gate" ? $name : [continue]}}]

    # diffusion at both ends of the run and between gates; where the width
    # steps, the wider part reaches the overhang past its gate
    set first [dict get $columns [lindex $run 0]]
    set last [dict get $columns [lindex $run end]]
    set g0 [dict get $columns [lindex $names 0]]
    set g1 [dict get $columns [lindex $names end]]
    lassign [_span $side [dict get $g0 w$side]] y1 y2
    rect $diff [expr {[dict get $first x] - $c - [t diff_contact_end]}] $y1 [expr {[dict get $g0 x] - $half}] $y2
    lassign [_span $side [dict get $g1 w$side]] y1 y2
    rect $diff [expr {[dict get $g1 x] + $half}] $y1 [expr {[dict get $last x] + $c + [t diff_contact_end]}] $y2
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        set ga [dict get $columns $a]
        set gb [dict get $columns $b]
        set wa [dict get $ga w$side]
        set wb [dict get $gb w$side]
        set xa [expr {[dict get $ga x] + $half}]
        set xb [expr {[dict get $gb x] - $half}]
        lassign [_span $side [expr {min($wa, $wb)}]] y1 y2
        rect $diff $xa $y1 $xb $y2
        set reach [t diff_overhang]
        if {$wa > $wb + 1e-9} {
            lassign [_span $side $wa] y1 y2
            rect $diff $xa $y1 [expr {$xa + $reach}] $y2
        } elseif {$wb > $wa + 1e-9} {
            lassign [_span $side $wb] y1 y2
            rect $diff [expr {$xb - $reach}] $y1 $xb $y2
        }
    }

    # channels
    foreach name $names {
        set gate [dict get $columns $name]
        lassign [_span $side [dict get $gate w$side]] y1 y2
        set x [dict get $gate x]
        rect $diff [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    # contacts
    set pitch [expr {[t contact_size] + [t contact_spacing]}]
    for {set k 0} {$k < [llength $run]} {incr k 2} {
        set name [lindex $run $k]
        set column [dict get $columns $name]
        set type [dict get $column $side]
        if {$type eq "open"} continue
        set net [dict get $column ${side}net]
        set heights {}
        foreach neighbour [list [lindex $run $k-1] [lindex $run $k+1]] {
            if {$neighbour ne ""} {
                lappend heights [dict get $columns $neighbour w$side]
            }
        }
        set h [tcl::mathfunc::min {*}$heights]
        set count [expr {int(floor(($h - 2 * [t diff_contact_side] - [t contact_size]) / $pitch + 1e-9)) + 1}]
        if {[dict get $column most] > 0} {
            set count [expr {min($count, [dict get $column most])}]
        }
        lassign [_span $side $h] y1 y2
        set toward_rail [expr {$type eq "rail" || [dict get $column side] eq "rail"}]
        set from_bottom [expr {$toward_rail == ($side eq "n")}]
        # a net contact's li1 keeps the li1 spacing to the rail
        set clear [expr {[t rail_li1_width] / 2.0 + [t li1_spacing] + [t li1_contact_end] + $c}]
        set first_low [expr {$y1 + [t diff_contact_side] + $c}]
        set first_high [expr {$y2 - [t diff_contact_side] - $c}]
        if {$type eq "net"} {
            set first_low [expr {max($first_low, $clear)}]
            set first_high [expr {min($first_high, [t row_height] - $clear)}]
        }
        set centres {}
        for {set i 0} {$i < $count} {incr i} {
            set y [expr {$from_bottom ? $first_low + $i * $pitch : $first_high - $i * $pitch}]
            if {$y < $first_low - 1e-9 || $y > $first_high + 1e-9} continue
            lappend centres $y
        }
        if {$centres eq ""} {
            error "$name: no room for a contact in the [string toupper $side] diffusion"
        }
        set low [expr {[tcl::mathfunc::min {*}$centres] - $c - [t li1_contact_end]}]
        set high [expr {[tcl::mathfunc::max {*}$centres] + $c + [t li1_contact_end]}]
        if {$type eq "rail"} {
            if {$side eq "n"} { set low 0 } else { set high [t row_height] }
        }
        set x [dict get $column x]
        rect locali [expr {$x - $c}] $low [expr {$x + $c}] $high $net
        foreach y $centres {
            square [expr {$side eq "n" ? "ndc" : "pdc"}] $x $y [t contact_size] $net
        }
        dict set columns $name li$side [list $low $high]
    }
}

# no hvtp layer is painted yet, so an hvt device would come out as a plain one
proc ::dulvar::layout::_drawable {instance} {
    set model [dict get [device $instance] model]
    if {$model ni [list [t nfet_model] [t pfet_model]]} {
        error "$instance: the generator cannot draw $model"
    }
}

proc ::dulvar::layout::_gate_poly {name} {
    variable columns
    set gate [dict get $columns $name]
    set x [dict get $gate x]
    set half [expr {[t gate_length] / 2.0}]
    set low [expr {[t n_bottom] - [t poly_endcap]}]
    set high [expr {[t p_top] + [t poly_endcap]}]
    set pinst [dict get $gate pinst]
    set ninst [dict get $gate ninst]
    set pnet [gate_net $pinst]
    set nnet [gate_net $ninst]
    set first [dict get $gate first]
    if {$pnet eq $nnet && [dict get $gate split]} {
        error "$first is split, yet both its devices take $pnet"
    }
    if {$pnet ne $nnet && ![dict get $gate split]} {
        error "$first's devices take $pnet and $nnet, so it must be split"
    }
    if {$pnet eq $nnet} {
        rect poly [expr {$x - $half}] $low [expr {$x + $half}] $high $pnet
    } else {
        lassign [_span n [dict get $gate wn]] y1 y2
        rect poly [expr {$x - $half}] $low [expr {$x + $half}] [expr {$y2 + [t poly_endcap]}] $nnet
        lassign [_span p [dict get $gate wp]] y1 y2
        rect poly [expr {$x - $half}] [expr {$y1 - [t poly_endcap]}] [expr {$x + $half}] $high $pnet
    }
}

# fingers are joined by a poly bar, and copies of a signal contact by li1,
# both across the middle of the band between the strips
proc ::dulvar::layout::_straps {run} {
    variable columns
    set half [expr {[t gate_length] / 2.0}]
    set c [expr {[t li1_width] / 2.0}]
    foreach name $run {
        set column [dict get $columns $name]
        if {[dict get $column kind] ne "gate" || [dict get $column finger] != 1 || [dict get $column fingers] == 1} continue
        set fingers [lmap other $run {
            expr {[dict get $columns $other kind] eq "gate" && [dict get $columns $other first] eq $name ? $other : [continue]}
        }]
        set x1 [dict get $columns [lindex $fingers 0] x]
        set x2 [dict get $columns [lindex $fingers end] x]
        set y [grid [expr {([n_edge $x1 $x2] + [p_edge $x1 $x2]) / 2.0}]]
        poly [gate_net [dict get $column pinst]] $x1 $y $x2 $y
    }
    foreach name $run {
        set column [dict get $columns $name]
        if {[dict get $column kind] ne "contact" || ![dict exists $column copy_of]} continue
        if {[dict get $column p] ne "net" || [dict get $column n] ne "net"} continue
        set net [dict get $column pnet]
        set x [dict get $column x]
        set xo [dict get $columns [dict get $column copy_of] x]
        set y [grid [expr {([n_edge $xo $x] + [p_edge $xo $x]) / 2.0}]]
        li $net $x [lindex [dict get $column lin] 1] $x [lindex [dict get $column lip] 0]
        li $net $xo $y $x $y
    }
}

# accessors for cell scripts
proc ::dulvar::layout::x {name} {
    return [dict get $::dulvar::layout::columns $name x]
}

proc ::dulvar::layout::contact_li {name side} {
    return [dict get $::dulvar::layout::columns $name li$side]
}

# How far a poly contact stands from a gate's centre when its li1 pad keeps
# the li1 spacing from a contact column at the least spacing on the gate's
# other side.
proc ::dulvar::layout::beside_offset {} {
    set c [expr {[t contact_size] / 2.0}]
    set standard [expr {[t contact_to_gate] + $c + [t gate_length] / 2.0}]
    return [expr {2 * $c + [t li1_spacing] - $standard}]
}

# x of such a poly contact on the left or right of a gate
proc ::dulvar::layout::beside {gate side} {
    switch -- $side {
        left { return [expr {[x $gate] - [beside_offset]}] }
        right { return [expr {[x $gate] + [beside_offset]}] }
    }
    error "side '$side' is neither left nor right"
}

# the middle of a contact's li1, where a wire can start without its square
# end leaving the contact
proc ::dulvar::layout::contact_y {name side} {
    lassign [contact_li $name $side] low high
    return [expr {($low + $high) / 2.0}]
}

proc ::dulvar::layout::n_top {name} {
    return [expr {[t n_bottom] + [dict get $::dulvar::layout::columns $name wn]}]
}

proc ::dulvar::layout::p_bottom {name} {
    return [expr {[t p_top] - [dict get $::dulvar::layout::columns $name wp]}]
}

# an inverter of any drive, its fingers set by its widths
proc ::dulvar::layout::inverter_cell {cell} {
    frame $cell
    columns {
        {contact rail rail rail -most 1}
        {gate gate MP0 MN0}
        {contact out net net}
    }

    # input contact left of the first finger, clear of the output li1
    set xa [beside gate left]
    set low [contact_low $xa]
    set high [contact_high $xa]
    fits "the input contact" $low $high
    poly_contact A $xa [grid [expr {($low + $high) / 2.0}]]

    set xo [x out]
    li Y $xo [lindex [contact_li out n] 1] $xo [lindex [contact_li out p] 0]

    pin A $xa
    pin Y $xo
}
