* dulvar_inv_2: Y = !A, twice the drive of dulvar_inv_1
.SUBCKT dulvar_inv_2 A Y VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=2.00 L=0.15
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=1.30 L=0.15
.ENDS
