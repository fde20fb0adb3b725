* an inverter whose pfet needs two fingers
.SUBCKT wide A Y VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.72 L=0.15
.ENDS
