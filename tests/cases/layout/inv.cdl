* an inverter
.SUBCKT inv A Y VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
