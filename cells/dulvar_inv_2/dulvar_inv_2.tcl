frame dulvar_inv_2

# two fingers share the output contact, with a rail contact at each end
columns {
    {contact rail rail rail -most 1}
    {gate gate MP0 MN0}
    {contact out net net}
}

# input contact left of the first finger, clear of the output li1
set xa [expr {[x out] - [t contact_size] - [t li1_spacing]}]
set low [contact_low $xa]
set high [contact_high $xa]
fits "the input contact" $low $high
set ya [grid [expr {($low + $high) / 2.0}]]
poly_contact A $xa $ya

# output
set xo [x out]
set bottom [lindex [contact_li out n] 1]
set top [lindex [contact_li out p] 0]
li Y $xo $bottom $xo $top

pin A $xa
pin Y $xo
