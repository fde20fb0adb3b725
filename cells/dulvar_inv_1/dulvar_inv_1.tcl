frame dulvar_inv_1 2 [file join $cell_dir dulvar_inv_1.cdl]

columns {
    {contact rail rail rail}
    {gate gate MP0 MN0}
    {contact out net net}
}

# input contact left of the gate, clear of the output li1
set y [expr {([track_y 3] + [track_y 4]) / 2.0}]
set xa [expr {[x out] - [t contact_size] - [t li1_spacing]}]
poly_contact $xa $y
track_pin A 0 3 4

# output
li [x out] [lindex [contact_li out n] 1] [x out] [lindex [contact_li out p] 0]
track_pin Y 1 2 5
