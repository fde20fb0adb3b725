* dulvar_fill_4: rails, wells and implants only
.SUBCKT dulvar_fill_4 VPWR VGND
.ENDS
