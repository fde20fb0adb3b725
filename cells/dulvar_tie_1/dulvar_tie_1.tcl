frame dulvar_tie_1

columns {
    {contact high net net}
    {gate pull_up MPH MND}
    {contact rail rail rail}
    {gate pull_down MPD MNL}
    {contact low net net}
}

# nl comes up from the n contact to the pull-up gate, low in the band
set xl [beside pull_up left]
set y_nl [grid [contact_low $xl]]
fits "the nl contact" $y_nl [contact_high $xl]
poly_contact nl $xl $y_nl
li nl [x high] [contact_y high n] [x high] $y_nl

# nh comes down from the p contact to the pull-down gate, high in the band
set xh [beside pull_down right]
set y_nh [grid [contact_high $xh]]
fits "the nh contact" [contact_low $xh] $y_nh
poly_contact nh $xh $y_nh
li nh [x low] [contact_y low p] [x low] $y_nh

pin HI [x high]
pin LO [x low]
