frame dulvar_latch_1

set c      [expr {[t contact_size] / 2.0}]
set half   [expr {[t poly_width] / 2.0}]
set space  [t li1_spacing]
set clear  [expr {2 * $c + $space}]
set tall   [expr {$c + [t poly_contact_end]}]
set short  [expr {$c + [t poly_contact_enclosure]}]
set pad    [expr {$c + [t li1_contact_end]}]
set beside [expr {$short + [t poly_spacing] + $half}]

# The contacts beside the transmission gate keep li1 clear of its gate
# contacts, and the stack gap keeps the data gate clear of the clocked
# gate's contact. Rail contacts stay at the rails, so that wires can cross
# their columns.
proc latch_columns {feedback} {
    variable clear
    variable beside
    return [list \
        {contact vdd_in rail rail -most 1} \
        {gate input MPI MNI} \
        [list contact dn net net -right $clear] \
        {gate pass MPT MNT split} \
        [list contact x net net -left $clear] \
        {gate clocked MPC MNC split} \
        [list contact stack open open -left [expr {$beside / 2.0}] -right [expr {$beside / 2.0}]] \
        {gate data MPD MND} \
        [list contact vdd_feedback rail rail -most 1 -left $feedback] \
        {gate feedback MPF MNF} \
        {contact xb net net -side rail -most 1} \
        {break} \
        {contact q net net} \
        {gate output MPO MNO} \
        {contact vdd_clock rail rail -most 1} \
        {gate clock MPK MNK} \
        {contact gn net net}]
}

# room in y between the data gate's xb contact and a poly contact dx away:
# li1 spacing, and poly spacing where their pads overlap in x
proc apart {dx} {
    variable pad
    variable space
    variable c
    variable tall
    variable short
    set across [expr {max(0.0, $dx - 2 * $short)}]
    set poly [expr {2 * $tall + sqrt(max(0.0, [t poly_spacing] ** 2 - $across ** 2))}]
    return [expr {max($pad + $space + $c, $poly)}]
}

# The data gate's xb contact sits between the GATE pin, on the track
# nearest the clocked gate, and the feedback gate, whose column moves right
# where that room is short.
set trial [positions [latch_columns 0.0]]
set xc [dict get $trial clocked x]
set gate_track [track_x [expr {round(($xc - [t met2_offset]) / [t met2_pitch])}]]
set xd [expr {max([dict get $trial data x], $gate_track + $clear)}]
set feedback [expr {$xd + $beside - [t contact_to_gate] - $c - $half - [dict get $trial data x]}]
columns [latch_columns $feedback]

set xp  [x pass]
set xx  [x x]
set xc  [x clocked]
set xf  [x feedback]
set xxb [x xb]
set xo  [x output]

# heights in the band, from the n strip up
set rails_low [expr {max([lindex [contact_li vdd_feedback n] 1], [lindex [contact_li xb n] 1])}]
set y_branch [expr {$rails_low + $space + $c}]
set y_gate [track_y [track_above [expr {max([contact_low $xp], $y_branch + $clear,
                                            [lindex [contact_li x n] 1] + $space + $c)}]]]
set jog_low [expr {$y_gate + $short + [t poly_spacing]}]
set jog_high [expr {$jog_low + [t poly_width]}]
set y_clocked [expr {$jog_high + [t poly_spacing] + $tall}]
fits "the clocked gate's GATE contact" $y_clocked [contact_high $xc]
set y_x_high [expr {$y_clocked + $clear}]
# the pass gate's gate_n contact sits on the jog or a poly spacing above it,
# so that no slot opens between them
set y_gn_contact [contact_high $xp]
if {$y_gn_contact - $tall < $jog_high + [t poly_spacing] - 1e-6} {
    set y_gn_contact [expr {min($y_gn_contact, $jog_high + $tall)}]
}
fits "the pass gate's gate_n contact" [expr {$y_gate + $short + [t poly_spacing] + $tall}] $y_gn_contact

# the met1 lanes: GATE on the track of the pass gate's GATE contact, gate_n
# on the highest track whose pad clears the VPWR rail
set top_pad [expr {[t row_height] - [t rail_met1_width] / 2.0 - [t met1_spacing] - $c - [t met1_mcon_enclosure]}]
set y_gn [track_y [track_below $top_pad]]

# The transmission gate and the clocked tristate take opposite phases in
# each strip: gate_n joins their halves through a poly jog between the GATE
# contacts, and GATE joins the other two through li1.
poly gate_n $xp [expr {$jog_low + $half}] $xc [expr {$jog_low + $half}]
rect poly [expr {$xp - $half}] $jog_low [expr {$xp + $half}] [expr {[p_bottom pass] - [t poly_endcap]}] gate_n
rect poly [expr {$xc - $half}] [expr {[n_top clocked] + [t poly_endcap]}] [expr {$xc + $half}] $jog_high gate_n
rect poly [expr {$xp - $half}] [expr {[n_top pass] + [t poly_endcap]}] [expr {$xp + $half}] $y_gate GATE
rect poly [expr {$xc - $half}] [expr {$jog_high + [t poly_spacing]}] [expr {$xc + $half}] \
    [expr {[p_bottom clocked] - [t poly_endcap]}] GATE
poly_contact GATE $xp $y_gate wide tall
mcon GATE $xp $y_gate
poly_contact GATE $xc $y_clocked tall wide
li GATE $xp $y_gate $xc $y_gate $xc $y_clocked
poly_contact gate_n $xp $y_gn_contact
li gate_n $xp $y_gn_contact $xp $y_gn
mcon gate_n $xp $y_gn

# Each x contact reaches the feedback gate on its own, below and above the
# GATE li1, and the feedback gate's poly joins the two. The upper run drops
# before the feedback rail contact, away from the xb contact.
set drop [expr {$xf - $clear}]
li x $xx [contact_y x n] $xx $y_branch $xf $y_branch
li x $xx [contact_y x p] $xx $y_x_high $drop $y_x_high
set gate_pin [pin GATE $xc]

# The data gate's xb contact stands clear of the GATE pin. It and the
# feedback gate's two contacts lie under the clocked gate's GATE contact,
# inside one nitride cut that keeps the cut spacing from the pass gate's.
set xd [expr {max([x data], $gate_pin + $clear)}]
fits "the data gate's contact beside the GATE pin" $xd [expr {min([x data] + $half + $short, $xf - $beside)}]
set npc [expr {$c + [t npc_enclosure]}]
set cut_left [expr {max($xc - $npc, $xp + $npc + [t npc_spacing])}]
set cut_right [expr {$xf + $npc}]
set gate_clear [expr {[t npc_to_gate] + $npc}]
set y_low [expr {max($y_branch, [contact_low $xf], $rails_low + $space + $pad,
                     [n_edge [expr {$cut_left - [t npc_to_gate]}] [expr {$cut_right + [t npc_to_gate]}]] + $gate_clear)}]
set y_high [expr {min([contact_high $xf], $y_clocked, [lindex [contact_li xb p] 0] - $space - $pad)}]
fits "the cut over the clocked gate's contact" [expr {$y_clocked + $gate_clear}] \
    [p_edge [expr {$cut_left - [t npc_to_gate]}] [expr {$cut_right + [t npc_to_gate]}]]

set to_feedback [apart [expr {$xf - $xd}]]
set xb_low [expr {$y_low + $to_feedback}]
set xb_high [expr {min($y_high - $to_feedback, $y_clocked - [apart [expr {$xd - $xc}]])}]
fits "the data gate's xb contact" $xb_low $xb_high
set y_xb [grid [expr {($xb_low + $xb_high) / 2.0}]]
cut $cut_left [expr {$y_low - $npc}] $cut_right [expr {$y_clocked + $npc}]
li x $xf $y_branch $xf $y_low
poly_contact x $xf $y_low
li x $drop $y_x_high $drop $y_high $xf $y_high
poly_contact x $xf $y_high

# xb contacts sit toward the rails, and their li1 steps right, clear of the
# feedback gate's contacts, then runs left to the data gate's contact
set step [expr {$xf + $clear}]
set bottom [expr {[lindex [contact_li xb n] 1] - $c}]
set top [expr {[lindex [contact_li xb p] 0] + $c}]
li xb $xxb $bottom $step $bottom $step $top $xxb $top
li xb $step $y_xb $xd $y_xb
poly_contact xb $xd $y_xb

# The output gate takes x through a poly bar under xb and q. The bar's top
# is never under the top of the feedback gate's lower contact, so no notch
# opens between them.
set y_bar [expr {max($y_low + $tall - $half, [n_edge $xf $xo] + [t poly_to_diff] + $half)}]
poly x $xf $y_bar $xo $y_bar

# The clock gate's contact stands as close to the output gate as the poly
# spacing allows, and the gn li1 steps right around it.
set xk [expr {$xo + $half + [t poly_spacing] + $short}]
fits "the clock gate's GATE contact" [contact_low $xk] $y_gate
fits "the clock gate's GATE contact" $y_gate [contact_high $xk]
poly_contact GATE $xk $y_gate
mcon GATE $xk $y_gate
m1 GATE $xp $y_gate $xk $y_gate
set xgn [x gn]
set step [expr {$xk + $clear}]
set bottom [expr {[lindex [contact_li gn n] 1] - $c}]
fits "gn under the clock gate's contact" [expr {$bottom + $c}] [expr {$y_gate - $pad - $space}]
set over [expr {$y_gate + $pad + $space + $c}]
set top [expr {max([lindex [contact_li gn p] 0], $y_gn)}]
li gn $xgn $bottom $step $bottom $step $over $xgn $over $xgn $top
mcon gate_n $xgn $y_gn
m1 gate_n $xp $y_gn $xgn $y_gn

# input
set xi [expr {[x dn] - $clear}]
set input_low [expr {max([contact_low $xi], [lindex [contact_li vdd_in n] 1] + $space + $pad)}]
set input_high [expr {min([contact_high $xi], [lindex [contact_li vdd_in p] 0] - $space - $pad)}]
fits "the input contact" $input_low $input_high
set yi [grid [expr {($input_low + $input_high) / 2.0}]]
poly_contact D $xi $yi

# dn and q
set xdn [x dn]
li dn $xdn [lindex [contact_li dn n] 1] $xdn [lindex [contact_li dn p] 0]
set xq [x q]
li Q $xq [lindex [contact_li q n] 1] $xq [lindex [contact_li q p] 0]

pin D $xi
pin Q $xq
