* a pfet 1 nm under its minimum
.SUBCKT near_pfet A Y VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.419 L=0.15
.ENDS
