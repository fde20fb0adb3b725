* a transmission gate, whose two nets no rail fixes
.SUBCKT gate A B G GN VPWR VGND
MP0 A GN B VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 A G B VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
