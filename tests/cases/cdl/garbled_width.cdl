* a width that is no number
.SUBCKT garbled_width A Y VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.4x2 L=0.15
.ENDS
