namespace eval ::dulvar::layout {
    variable width 0
    variable schematic {}
    variable columns [dict create]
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

proc ::dulvar::layout::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ::dulvar::layout::hints {layer boxes} {
    set values {}
    foreach value $boxes {
        lappend values [internal $value]
    }
    property MASKHINTS_$layer [join $values]
}

# row frame

proc ::dulvar::layout::frame {name sites schematic_path {class ""}} {
    variable width [expr {$sites * [t site_width]}]
    variable schematic [::dulvar::cdl::read $schematic_path]
    variable columns [dict create]
    if {[dict get $schematic name] ne $name} {
        error "$schematic_path holds [dict get $schematic name], not $name"
    }

    load $name
    set height [t row_height]
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    property LEFclass [expr {$class eq "" ? "CORE" : "CORE $class"}]
    property LEFsite [t site_name]
    property LEFsymmetry "X Y"

    set metal [expr {[t rail_met1_width] / 2.0}]
    set local [expr {[t rail_li1_width] / 2.0}]
    foreach {net y} [list VGND 0 VPWR $height] {
        rect metal1 0 [expr {$y - $metal}] $width [expr {$y + $metal}]
        rect locali 0 [expr {$y - $local}] $width [expr {$y + $local}]
        for {set i 0} {$i < $sites} {incr i} {
            square viali [track_x $i] $y [t mcon_size]
        }
        port_label $net metal1 0 [expr {$y - $metal}] $width [expr {$y + $metal}]
    }

    set edge [t well_edge]
    set over [t well_overhang]
    rect nwell -$over $edge [expr {$width + $over}] [expr {$height + $over}]
    set over [t implant_overhang]
    hints NSDM [list 0 -$over $width $edge]
    hints PSDM [list 0 $edge $width [expr {$height + $over}]]
    hints STDCELL [list 0 0 $width $height]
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

proc ::dulvar::layout::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# manhattan wire through the given points, square ends
proc ::dulvar::layout::wire {layer wire_width points} {
    set half [expr {$wire_width / 2.0}]
    if {[llength $points] == 2} {
        lassign $points x y
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        return
    }
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc ::dulvar::layout::li {args} {
    wire locali [t li1_width] $args
}

proc ::dulvar::layout::m1 {args} {
    wire metal1 [t met1_width] $args
}

proc ::dulvar::layout::poly {args} {
    wire poly [t poly_width] $args
}

# a tall pad runs along y and a wide one along x, for poly and li1 apart
proc ::dulvar::layout::poly_contact {x y {poly_shape tall} {li_shape ""}} {
    if {$li_shape eq ""} {
        set li_shape $poly_shape
    }
    set c [expr {[t contact_size] / 2.0}]
    set side [expr {$c + [t poly_contact_enclosure]}]
    set end [expr {$c + [t poly_contact_end]}]
    if {$poly_shape eq "tall"} {
        rect poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    } else {
        rect poly [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
    }
    set end [expr {$c + [t li1_contact_end]}]
    if {$li_shape eq "tall"} {
        rect locali [expr {$x - $c}] [expr {$y - $end}] [expr {$x + $c}] [expr {$y + $end}]
    } else {
        rect locali [expr {$x - $end}] [expr {$y - $c}] [expr {$x + $end}] [expr {$y + $c}]
    }
    square polycont $x $y [t contact_size]
}

# the met1 pad is longest along x
proc ::dulvar::layout::mcon {x y} {
    set c [expr {[t mcon_size] / 2.0}]
    set along [expr {$c + [t met1_mcon_end]}]
    set across [expr {$c + [t met1_mcon_enclosure]}]
    square locali $x $y [t mcon_size]
    rect metal1 [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
    square viali $x $y [t mcon_size]
}

proc ::dulvar::layout::pin {net x1 y1 x2 y2} {
    rect locali $x1 $y1 $x2 $y2
    port_label $net locali $x1 $y1 $x2 $y2
}

# x of met2 track i and y of met1 track j
proc ::dulvar::layout::track_x {i} {
    return [expr {[t met2_offset] + $i * [t met2_pitch]}]
}

proc ::dulvar::layout::track_y {j} {
    return [expr {[t met1_offset] + $j * [t met1_pitch]}]
}

# a vertical li1 pin on met2 track i from met1 track j1 to j2
proc ::dulvar::layout::track_pin {net i j1 j2} {
    set x [track_x $i]
    set c [expr {[t li1_width] / 2.0}]
    pin $net [expr {$x - $c}] [expr {[track_y $j1] - $c}] [expr {$x + $c}] [expr {[track_y $j2] + $c}]
}

# device columns

proc ::dulvar::layout::gate_net {instance} {
    variable schematic
    return [lindex [dict get [::dulvar::cdl::device $schematic $instance] nets] 1]
}

# items: {contact NAME PTYPE NTYPE ?SHIFT? ?SIDE?} with types rail, net or
# open, a shift from the middle of the gap, and the side (band or rail) from
# which a net contact is stacked; {gate NAME PINSTANCE NINSTANCE ?split?};
# {break}; {space DISTANCE}, which widens the next gap
proc ::dulvar::layout::columns {items} {
    variable columns
    variable width
    variable schematic
    set c [expr {[t contact_size] / 2.0}]
    set length [t gate_length]

    # gate centres first, then contacts between them
    set runs {}
    set run {}
    set extra 0.0
    foreach item $items {
        set kind [lindex $item 0]
        switch -- $kind {
            space { set extra [expr {$extra + [lindex $item 1]}] }
            break {
                lappend runs $run
                set run {}
            }
            contact {
                lassign $item - name ptype ntype shift side
                if {$shift eq ""} {
                    set shift 0.0
                }
                if {$side ni {"" band rail}} {
                    error "contact $name: '$side' is neither band nor rail"
                }
                dict set columns $name [dict create kind contact p $ptype n $ntype extra $extra shift $shift \
                    side [expr {$side eq "" ? "band" : $side}]]
                set extra 0.0
                lappend run $name
            }
            gate {
                lassign $item - name pinst ninst split
                set wp [::dulvar::cdl::width $schematic $pinst]
                set wn [::dulvar::cdl::width $schematic $ninst]
                dict set columns $name [dict create kind gate pinst $pinst ninst $ninst wp $wp wn $wn \
                    split [expr {$split eq "split"}] extra $extra]
                set extra 0.0
                lappend run $name
            }
            default { error "unknown column item '$item'" }
        }
    }
    lappend runs $run

    set edge [t diff_edge_margin]
    set first 1
    foreach run $runs {
        if {[dict get $columns [lindex $run 0] kind] ne "contact" ||
            [dict get $columns [lindex $run end] kind] ne "contact"} {
            error "a diffusion run must begin and end with a contact: $run"
        }
        set start [lindex $run 0]
        if {$first} {
            set x [_snap 0 [expr {$edge + [t diff_contact_end] + $c + [dict get $columns $start extra]}] 0.005]
        } else {
            set x [_snap 0 [expr {$edge + [t diff_spacing] + [t diff_contact_end] + $c
                                  + [dict get $columns $start extra]}] 0.005]
        }
        set first 0
        dict set columns $start x $x
        set gate ""
        set between_name $start
        foreach name [lrange $run 1 end] {
            set column [dict get $columns $name]
            if {[dict get $column kind] eq "gate"} {
                if {$between_name eq ""} {
                    error "$name follows $gate with no contact column between them"
                }
                if {$gate eq ""} {
                    set x [_snap 0 [expr {$x + $c + [t contact_to_gate] + $length / 2.0 + [dict get $column extra]}] 0.005]
                } else {
                    set gap [_gap [dict get $columns $gate] $column $between]
                    set x [expr {[dict get $columns $gate x] + $length + $gap + [dict get $between extra]
                                 + [dict get $column extra]}]
                    set x [_snap [dict get $columns $gate x] $x 0.005]
                    set middle [expr {([dict get $columns $gate x] + $x) / 2.0 + [dict get $between shift]}]
                    dict set columns $between_name x [expr {round($middle / 0.005) * 0.005}]
                }
                dict set columns $name x $x
                set gate $name
                set between_name ""
            } else {
                set between [dict get $columns $name]
                set between_name $name
            }
        }
        set last [lindex $run end]
        set x [_snap 0 [expr {[dict get $columns $gate x] + $length / 2.0 + [t contact_to_gate] + $c
                              + [dict get $columns $last extra]}] 0.005]
        dict set columns $last x $x
        set edge [expr {$x + $c + [t diff_contact_end]}]
    }
    dict for {name column} $columns {
        if {[dict get $column kind] ne "contact" || ([dict get $column p] eq "open" && [dict get $column n] eq "open")} continue
        foreach other [dict keys $columns] {
            set near [dict get $columns $other]
            if {[dict get $near kind] ne "gate"} continue
            set clear [expr {abs([dict get $near x] - [dict get $column x]) - $c - $length / 2.0}]
            if {$clear > -1e-9 && $clear < [t contact_to_gate] - 1e-9} {
                error "contact $name lies $clear um from gate $other"
            }
        }
    }
    if {$edge + [t diff_edge_margin] > $width + 1e-9} {
        error "the columns need [expr {$edge + [t diff_edge_margin]}] um, the cell is $width um wide"
    }

    # Magic makes a plain transistor where poly crosses diffusion; the GDS
    # marks the whole cell as areaid.standardc, so a reader of the GDS takes
    # every one as a standard-cell device
    foreach run $runs {
        foreach side {n p} {
            _strip $side $run
        }
        foreach name $run {
            if {[dict get $columns $name kind] eq "gate"} {
                _gate_poly $name
            }
        }
    }
    return $columns
}

# a change of width needs the diffusion overhang beyond the wide gate and the
# poly spacing to the narrow one
proc ::dulvar::layout::_gap {left right between} {
    set contacted [expr {[dict get $between p] ne "open" || [dict get $between n] ne "open"}]
    set gap [expr {$contacted ? 2 * [t contact_to_gate] + [t contact_size] : [t poly_spacing]}]
    foreach side {p n} {
        if {abs([dict get $left w$side] - [dict get $right w$side]) > 1e-9} {
            set gap [expr {max($gap, [t diff_overhang] + [t poly_to_diff])}]
        }
    }
    return $gap
}

# snaps up, so that no distance is shortened
proc ::dulvar::layout::_snap {base x grid} {
    set steps [expr {($x - $base) / $grid}]
    return [expr {$base + ceil($steps - 1e-6) * $grid}]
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
    set names {}
    foreach name $run {
        if {[dict get $columns $name kind] eq "gate"} {
            lappend names $name
        }
    }

    # diffusion between gates and at both ends of the run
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
        set reach [expr {$xb - $xa - [t poly_to_diff]}]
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
        _drawable [dict get $gate ${side}inst]
        lassign [_span $side [dict get $gate w$side]] y1 y2
        set x [dict get $gate x]
        rect $diff [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    # contacts
    foreach name $run {
        set column [dict get $columns $name]
        if {[dict get $column kind] eq "gate"} continue
        set type [dict get $column $side]
        if {$type eq "open"} continue
        set index [lsearch -exact $run $name]
        set heights {}
        foreach neighbour [list [lindex $run [expr {$index - 1}]] [lindex $run [expr {$index + 1}]]] {
            if {$neighbour ne "" && [dict get $columns $neighbour kind] eq "gate"} {
                lappend heights [dict get $columns $neighbour w$side]
            }
        }
        set h [tcl::mathfunc::min {*}$heights]
        set count [expr {int(floor(($h - 2 * [t diff_contact_side] - [t contact_size]) / ([t contact_size] + [t contact_spacing]) + 1e-9)) + 1}]
        lassign [_span $side $h] y1 y2
        set pitch [expr {[t contact_size] + [t contact_spacing]}]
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
        for {set k 0} {$k < $count} {incr k} {
            if {$from_bottom} {
                set y [expr {$first_low + $k * $pitch}]
            } else {
                set y [expr {$first_high - $k * $pitch}]
            }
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
        rect locali [expr {$x - $c}] $low [expr {$x + $c}] $high
        foreach y $centres {
            square [expr {$side eq "n" ? "ndc" : "pdc"}] $x $y [t contact_size]
        }
        dict set columns $name li$side [list $low $high]
    }
}

# no hvtp layer is painted yet, so an hvt device would come out as a plain one
proc ::dulvar::layout::_drawable {instance} {
    set model [dict get [::dulvar::cdl::device $::dulvar::layout::schematic $instance] model]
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
    set same [expr {[gate_net $pinst] eq [gate_net $ninst]}]
    if {$same && [dict get $gate split]} {
        error "$name is split, yet both its devices take [gate_net $pinst]"
    }
    if {!$same && ![dict get $gate split]} {
        error "$name's devices take [gate_net $pinst] and [gate_net $ninst], so it must be split"
    }
    if {$same} {
        rect poly [expr {$x - $half}] $low [expr {$x + $half}] $high
        return
    }
    lassign [_span n [dict get $gate wn]] y1 y2
    rect poly [expr {$x - $half}] $low [expr {$x + $half}] [expr {$y2 + [t poly_endcap]}]
    lassign [_span p [dict get $gate wp]] y1 y2
    rect poly [expr {$x - $half}] [expr {$y1 - [t poly_endcap]}] [expr {$x + $half}] $high
}

# accessors for cell scripts
proc ::dulvar::layout::x {name} {
    return [dict get $::dulvar::layout::columns $name x]
}

proc ::dulvar::layout::contact_li {name side} {
    return [dict get $::dulvar::layout::columns $name li$side]
}

proc ::dulvar::layout::cell_width {} {
    return $::dulvar::layout::width
}

proc ::dulvar::layout::n_top {name} {
    return [expr {[t n_bottom] + [dict get $::dulvar::layout::columns $name wn]}]
}

proc ::dulvar::layout::p_bottom {name} {
    return [expr {[t p_top] - [dict get $::dulvar::layout::columns $name wp]}]
}
