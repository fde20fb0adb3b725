* a two-input nand whose nfets share an uncontacted node
.SUBCKT nand A B Y VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y B VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y A s VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN1 s B VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
