* two inverters for the width-group reader
.SUBCKT cell A B Y Z VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MP1 Z B VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MN1 Z B VGND VGND sky130_fd_pr__nfet_01v8 W=0.72 L=0.15
.ENDS
