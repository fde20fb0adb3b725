* dulvar_fill_1: rails, wells and implants only
.SUBCKT dulvar_fill_1 VPWR VGND
.ENDS
