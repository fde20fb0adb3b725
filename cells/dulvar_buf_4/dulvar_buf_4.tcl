frame dulvar_buf_4

set c [expr {[t contact_size] / 2.0}]
set space [t li1_spacing]
set half [expr {[t poly_width] / 2.0}]
set poly_pad [expr {$c + [t poly_contact_enclosure]}]

# The xn poly contact sits left of the first output finger, clear of the X
# contact's li1, so that finger stands back from the rail contact until the
# poly contact keeps the poly spacing from the input gate.
set standard [expr {[t contact_to_gate] + $c + [t gate_length] / 2.0}]
set right [expr {$half + [t poly_spacing] + $poly_pad + [beside_offset] - $standard}]
columns [list \
    {contact xn net net} \
    {gate input MP0 MN0} \
    [list contact rail rail rail -most 1 -right $right] \
    {gate output MP1 MN1} \
    {contact x net net}]

set xx [x xn]
set xg [beside output left]
set pad [expr {$c + [t li1_contact_end]}]

# xn leaves its column above the n contacts, runs right past the A contact
# to the first output finger's poly contact and back above it to the p
# contacts, so that the A contact and its pin sit inside the loop
set clear [expr {$c + $space}]
set y_low [expr {[lindex [contact_li rail n] 1] + $space + $c}]
set y_high [expr {[lindex [contact_li rail p] 0] - $space - $c}]
li xn $xx [contact_y xn n] $xx $y_low $xg $y_low $xg $y_high $xx $y_high $xx [contact_y xn p]
set y_gate [grid [expr {([n_edge $xg $xg] + [p_edge $xg $xg]) / 2.0}]]
fits "the xn contact" [contact_low $xg] $y_gate
fits "the xn contact" $y_gate [contact_high $xg]
poly_contact xn $xg $y_gate

# input contact left of the input gate, inside the loop
set xa [beside input left]
set input_low [expr {max([contact_low $xa], [lindex [contact_li xn n] 1] + $space + $pad, $y_low + $clear + $pad)}]
set input_high [expr {min([contact_high $xa], [lindex [contact_li xn p] 0] - $space - $pad, $y_high - $clear - $pad)}]
fits "the A contact" $input_low $input_high
set y_a [grid [expr {($input_low + $input_high) / 2.0}]]
poly_contact A $xa $y_a

# output; the copy of its contact is strapped to it across the band
li X [x x] [lindex [contact_li x n] 1] [x x] [lindex [contact_li x p] 0]

pin A $xa
pin X [x x.3]
