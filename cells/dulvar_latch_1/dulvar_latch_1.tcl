set c      [expr {[t contact_size] / 2.0}]
set half   [expr {[t poly_width] / 2.0}]
set clear  [expr {2 * $c + [t li1_spacing]}]
set tall   [expr {$c + [t poly_contact_end]}]
set short  [expr {$c + [t poly_contact_enclosure]}]
set beside [expr {$clear - ([t contact_to_gate] + $c + $half)}]

frame dulvar_latch_1 9 [file join $cell_dir dulvar_latch_1.cdl]

# The output and clock inverters have equal widths, so that their shared rail
# contact needs no step in the diffusion. The gaps beside dn and x let the
# transmission gate's contacts sit on its gate, and the stack gap makes room
# for the data gate's contact beside the GATE pin.
columns [list \
    {contact vdd_in rail rail} \
    {gate input MPI MNI} \
    [list space $beside] [list contact dn net net [expr {-$beside / 2.0}]] \
    {gate pass MPT MNT split} \
    [list space $beside] [list contact x net net [expr {$beside / 2.0}]] \
    {gate clocked MPC MNC split} \
    {space 0.065} {contact stack open open} \
    {gate data MPD MND} \
    {contact vdd_feedback rail rail} \
    {gate feedback MPF MNF} \
    {contact xb net net 0 rail} \
    {break} \
    {contact q net net} \
    {gate output MPO MNO} \
    {contact vdd_clock rail rail} \
    {gate clock MPK MNK} \
    {contact gn net net}]

# heights in the band between the strips
set y_x_low      [expr {[n_top feedback] + [t poly_contact_to_ndiff] + $c}]
set y_gn_contact [expr {[p_bottom pass] - [t poly_contact_to_pdiff] - $c}]
set y_gate       [track_y 3]
set y_xb         [track_y 4]
set y_gn         [track_y 6]
set jog_low      [expr {$y_gate + $short + [t poly_spacing]}]
set jog_high     [expr {$jog_low + [t poly_width]}]
set y_clocked    [expr {$jog_high + [t poly_spacing] + $tall}]
set y_x_high     [expr {$y_clocked + $clear}]

# The transmission gate and the clocked tristate take opposite phases in
# each strip: gate_n joins their halves through a poly jog under the x
# contact, and GATE joins the other two through li1.
set xp [x pass]
set xc [x clocked]
poly $xp [expr {$jog_low + $half}] $xc [expr {$jog_low + $half}]
rect poly [expr {$xp - $half}] $jog_low [expr {$xp + $half}] [expr {[p_bottom pass] - [t poly_endcap]}]
rect poly [expr {$xc - $half}] [expr {[n_top clocked] + [t poly_endcap]}] [expr {$xc + $half}] $jog_high
rect poly [expr {$xp - $half}] [expr {[n_top pass] + [t poly_endcap]}] [expr {$xp + $half}] $y_gate
rect poly [expr {$xc - $half}] [expr {$jog_high + [t poly_spacing]}] [expr {$xc + $half}] [expr {[p_bottom clocked] - [t poly_endcap]}]
poly_contact $xp $y_gate wide tall
mcon $xp $y_gate
poly_contact $xc $y_clocked tall wide
li $xp $y_gate $xc $y_gate $xc $y_clocked
poly_contact $xp $y_gn_contact tall tall
mcon $xp $y_gn
track_pin GATE 3 3 5

# Each x contact runs to the feedback gate on its own, above and below the
# band, so that GATE can cross between them. The upper run steps down before
# the feedback gate, away from the xb contact.
set xx [x x]
set xf [x feedback]
set drop [expr {$xf - $clear}]
li $xx [lindex [contact_li x p] 0] $xx $y_x_high $drop $y_x_high $drop $y_gn_contact $xf $y_gn_contact
li $xx [lindex [contact_li x n] 1] $xx $y_x_low $xf $y_x_low
poly_contact $xf $y_x_low
poly_contact $xf $y_gn_contact

# xb contacts sit toward the rails and their li1 steps right, clear of the
# feedback gate's contacts
set xxb [x xb]
set step [expr {$xf + $clear}]
set low [expr {[lindex [contact_li xb n] 1] - $c}]
set high [expr {[lindex [contact_li xb p] 0] + $c}]
li $xxb $low $step $low $step $high $xxb $high
set xd [expr {[track_x 3] + $clear}]
li $step $y_xb $xd $y_xb
poly_contact $xd $y_xb

# The output gate takes x through a poly bar under xb and q. The bar is
# flush with the top of the feedback gate's lower contact, so no notch opens.
set y_bar [expr {$y_x_low + $tall - $half}]
poly $xf $y_bar [x output] $y_bar

# input
set xi [expr {[x dn] - $clear}]
poly_contact $xi [track_y 4]
track_pin D 0 2 5

# dn
set xdn [x dn]
li $xdn [lindex [contact_li dn n] 1] $xdn [lindex [contact_li dn p] 0]

# output
set xq [x q]
li $xq [lindex [contact_li q n] 1] $xq [lindex [contact_li q p] 0]
track_pin Q 6 4 5

# The clock gate's contact stands as close to the output gate as the poly
# spacing allows, and the gn li1 steps right around it.
set xk [expr {[x output] + $half + [t poly_spacing] + $short}]
poly_contact $xk $y_gate
mcon $xk $y_gate
set xgn [x gn]
set step [expr {$xk + $clear}]
set low [expr {[lindex [contact_li gn n] 1] - $c}]
set high [expr {$y_gate + $tall + $clear - $c}]
li $xgn $low $step $low $step $high $xgn $high $xgn [lindex [contact_li gn p] 0]
mcon $xgn $y_gn

# clock wires on met1
m1 $xp $y_gate $xk $y_gate
m1 $xp $y_gn $xgn $y_gn
