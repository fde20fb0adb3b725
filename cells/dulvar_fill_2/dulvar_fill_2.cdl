* dulvar_fill_2: rails, wells and implants only
.SUBCKT dulvar_fill_2 VPWR VGND
.ENDS
