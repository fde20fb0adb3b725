frame dulvar_latch_1 10 [file join $cell_dir dulvar_latch_1.cdl]

# Two diffusion islands. The first holds the input inverter, the transmission
# gate, the feedback tristate and the feedback inverter; the second holds the
# output and clock inverters. The gaps are widened where a gate contact must
# clear the li1 of a neighbouring contact column.
columns {
    {contact vdd_in rail rail}
    {gate input MPI MNI}
    {space 0.13} {contact dn net net -0.065}
    {gate pass MPT MNT split}
    {space 0.13} {contact x net net 0.065}
    {gate clocked MPC MNC split}
    {space 0.06} {contact stack open open}
    {gate data MPD MND}
    {space 0.115} {contact vdd_feedback rail rail}
    {gate feedback MPF MNF}
    {contact xb net net}
    {break}
    {contact q net net}
    {gate output MPO MNO}
    {space 0.07} {contact vdd_clock rail rail}
    {gate clock MPK MNK}
    {space 0.14} {contact gn net net}
}

set half [expr {[t poly_width] / 2.0}]
set offset 0.125

# heights in the band between the strips
set y_x_low   0.93
set y_gate    [track_y 3]
set y_xb      [track_y 4]
set y_gn      [track_y 6]
set y_x_high  2.505
set y_gn_contact 2.355
set jog_low   1.64
set jog_high  [expr {$jog_low + [t poly_width]}]
set y_clocked [expr {$jog_high + [t poly_spacing] + 0.165}]

# transmission gate and clocked tristate: gate_n joins the transmission
# gate's pfet to the tristate's nfet through a poly jog under the x contact,
# and GATE reaches the other two halves through li1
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

# x: each contact of the storage node runs to the feedback inverter's gate,
# above and below the band, so that GATE can cross between them
set xx [x x]
set xf [expr {[x feedback] - $offset}]
li $xx [lindex [contact_li x p] 0] $xx $y_x_high $xf $y_x_high
li $xx [lindex [contact_li x n] 1] $xx $y_x_low $xf $y_x_low
poly_contact $xf $y_x_low
poly_contact $xf $y_gn_contact
li $xf $y_gn_contact $xf $y_x_high

# xb
set xxb [x xb]
li $xxb [lindex [contact_li xb n] 1] $xxb [lindex [contact_li xb p] 0]
li $xxb $y_xb [x data] $y_xb
poly_contact [x data] $y_xb

# the output inverter's gate takes x through a poly bar under xb and q
set y_bar 1.2
poly [x feedback] $y_bar [x output] $y_bar

# input
set xi [expr {[x input] - $offset}]
poly_contact $xi [track_y 4]
track_pin D 0 2 5

# dn
set xdn [x dn]
li $xdn [lindex [contact_li dn n] 1] $xdn [lindex [contact_li dn p] 0]

# output: the pin stands left of the q contacts, clear of the spines
set xq [x q]
li $xq [lindex [contact_li q n] 1] $xq [lindex [contact_li q p] 0]
track_pin Q 6 4 5
rect locali [track_x 6] [expr {[track_y 4] - 0.085}] $xq [expr {[track_y 5] + 0.085}]

# clock inverter
set xk [x clock]
poly_contact $xk $y_gate
mcon $xk $y_gate
track_pin GATE 8 3 5
set xgn [x gn]
li $xgn [lindex [contact_li gn n] 1] $xgn [lindex [contact_li gn p] 0]
mcon $xgn $y_gn

# internal met1: GATE and gate_n to the transmission gate and the tristate
m1 $xp $y_gate $xk $y_gate
m1 $xp $y_gn $xgn $y_gn
