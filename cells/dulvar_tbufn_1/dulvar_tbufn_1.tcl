frame dulvar_tbufn_1

set c      [expr {[t contact_size] / 2.0}]
set half   [expr {[t poly_width] / 2.0}]
set space  [t li1_spacing]
set clear  [expr {2 * $c + $space}]
set tall   [expr {$c + [t poly_contact_end]}]
set short  [expr {$c + [t poly_contact_enclosure]}]
set pad    [expr {$c + [t li1_contact_end]}]
set beside [expr {$short + [t poly_spacing] + $half}]
set reach  [expr {$clear + $beside - 2 * ($c + [t diff_contact_end]) - [t diff_spacing]}]

# The stack gap keeps the enable gate's poly clear of the data gate's an
# contact. The enable inverter's gate stands back from te, so that the te poly
# contact fits between it and the z contact. The an and rail contacts stay at
# the rails, so that wires can cross their columns.
columns [list \
    {contact an net net -side rail -most 1} \
    {gate input MPI MNI} \
    {contact vdd_in rail rail -most 1} \
    {gate data MPD MND} \
    [list contact stack open open -left [expr {$beside / 2.0}] -right [expr {$beside / 2.0}]] \
    {gate enable MPC MNC split} \
    {contact z net net} \
    {break} \
    [list contact te net net -right $reach] \
    {gate invert MPE MNE} \
    {contact vdd_te rail rail -most 1}]

set xa [x an]
set xi [x input]
set xd [x data]
set xe [x enable]
set xz [x z]
set xt [x te]
set xv [x invert]

# an, below and above the A contact to the data gate
set y_low [expr {[lindex [contact_li vdd_in n] 1] + $space + $c}]
set y_high [expr {[lindex [contact_li vdd_in p] 0] - $space - $c}]
li an $xa [lindex [contact_li an n] 1] $xa $y_low $xd $y_low $xd $y_high $xa $y_high \
    $xa [lindex [contact_li an p] 0]
set an_low [expr {max([contact_low $xd], $y_low - $c + $pad)}]
set an_high [expr {min([contact_high $xd], $y_high + $c - $pad)}]
fits "the data gate's an contact" $an_low $an_high
poly_contact an $xd [grid $an_low]

# input
set xA [expr {$xi - $short}]
set input_low [expr {max([contact_low $xA], $y_low + $c + $space + $pad)}]
set input_high [expr {min([contact_high $xA], $y_high - $c - $space - $pad)}]
fits "the A contact" $input_low $input_high
set y_input [track_y [track_below $input_high]]
if {$y_input < $input_low - 1e-6} {
    set y_input [grid [expr {($input_low + $input_high) / 2.0}]]
}
poly_contact A $xA $y_input

# te runs by poly under z to the enable gate's n half, and TE_B by poly
# from the enable inverter's gate, over the te contact, to its p half
set xc [expr {$xv - $half - [t poly_spacing] - $short}]
set y_te [contact_low $xc]
fits "the te contact" $y_te [contact_high $xc]
set y_enable [expr {$y_te + $tall + [t poly_spacing] + $half}]
set p_low [p_edge [expr {$xe - $half}] [expr {$xv + $half}]]
fits "the TE_B poly over the te contact" $y_enable [expr {$p_low - [t poly_to_diff] - $half}]
poly_contact te $xc $y_te
poly te $xc $y_te $xe $y_te $xe [n_top enable]
poly TE_B $xv $y_enable $xe $y_enable $xe [p_bottom enable]

# the pad nearly meets the te column, so li1 fills the slot between them
rect locali $xc [expr {$y_te - $pad}] $xt [expr {$y_te + $pad}] te
li te $xt [lindex [contact_li te n] 1] $xt [lindex [contact_li te p] 0]

# TE_B contact on a met1 track
set xb [expr {$xt + $clear}]
set enable_low [contact_low $xb]
set enable_high [contact_high $xb]
fits "the TE_B contact" $enable_low $enable_high
set y_b [track_y [track_below $enable_high]]
if {$y_b < $enable_low - 1e-6} {
    set y_b [grid [expr {($enable_low + $enable_high) / 2.0}]]
}
poly_contact TE_B $xb $y_b

# z
li Z $xz [lindex [contact_li z n] 1] $xz [lindex [contact_li z p] 0]

pin A $xA
pin TE_B $xb
pin Z $xz
