* a transistor with no width
.SUBCKT no_width A Y VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15
.ENDS
