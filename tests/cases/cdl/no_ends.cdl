* a subcircuit cut off before its end
.SUBCKT no_ends A Y VPWR VGND
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
