* an nfet 1 nm under its minimum
.SUBCKT near_nfet A Y VPWR VGND
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.359 L=0.15
.ENDS
