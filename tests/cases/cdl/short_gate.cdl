* a gate 10 nm under the minimum length
.SUBCKT short_gate A Y VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.14
.ENDS
