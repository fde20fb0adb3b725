* a stack node that a third device also reaches
.SUBCKT shared A B C Y VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y B VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y A s VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN1 s B VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 s C VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
