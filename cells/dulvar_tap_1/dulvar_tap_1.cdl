* dulvar_tap_1: ties the n-well to VPWR and the substrate to VGND
.SUBCKT dulvar_tap_1 VPWR VGND
.ENDS
