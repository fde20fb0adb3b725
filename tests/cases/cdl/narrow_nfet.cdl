* an nfet 5 nm under its minimum
.SUBCKT narrow_nfet A Y VPWR VGND
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.355 L=0.15
.ENDS
