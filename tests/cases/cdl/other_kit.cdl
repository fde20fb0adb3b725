* a device of a kit that the template does not use
.SUBCKT other_kit A Y VPWR VGND
MN0 Y A VGND VGND nokit__nfet_01v8 W=0.42 L=0.15
.ENDS
