frame dulvar_tap_1 WELLTAP
sites 1

set width [cell_width]
set height [t row_height]
set edge [t well_edge]
set over [t implant_overhang]
set half [expr {[t tap_width] / 2.0}]
set x [track_x 0]
set c [expr {[t contact_size] / 2.0}]
set pitch [expr {[t contact_size] + [t contact_spacing]}]

# The neighbours' implant bands continue over each rail. The tap's own
# implants stop an implant spacing short of the well edge, so that they never
# meet a neighbour's implant of the other type corner to corner.
set low $over
set high [expr {$height - $over}]
set gap [t implant_spacing]
hints NSDM [list 0 -$over $width $low  0 [expr {$edge + $gap}] $width $high]
hints PSDM [list 0 $low $width [expr {$edge - $gap}]  0 $high $width [expr {$height + $over}]]

# substrate tie
set bottom [expr {$low + [t implant_enclosure]}]
set top [expr {$edge - $gap - [t implant_enclosure]}]
rect psubdiff [expr {$x - $half}] $bottom [expr {$x + $half}] $top
set y [expr {$bottom + [t tap_contact_end] + $c}]
while {$y + $c + [t tap_contact_end] <= $top + 1e-9} {
    square psubdiffcont $x $y [t contact_size]
    set last $y
    set y [expr {$y + $pitch}]
}
rect locali [expr {$x - $c}] 0 [expr {$x + $c}] [expr {$last + $c + [t li1_contact_end]}] VGND

# well tie
set bottom [expr {$edge + $gap + [t implant_enclosure]}]
set top [expr {$high - [t implant_enclosure]}]
rect nsubdiff [expr {$x - $half}] $bottom [expr {$x + $half}] $top
set y [expr {$top - [t tap_contact_end] - $c}]
while {$y - $c - [t tap_contact_end] >= $bottom - 1e-9} {
    square nsubdiffcont $x $y [t contact_size]
    set last $y
    set y [expr {$y - $pitch}]
}
rect locali [expr {$x - $c}] [expr {$last - $c - [t li1_contact_end]}] [expr {$x + $c}] $height VPWR
