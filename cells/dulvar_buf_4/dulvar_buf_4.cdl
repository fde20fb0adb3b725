* dulvar_buf_4: X = A, an input inverter into an output inverter of four fingers
.SUBCKT dulvar_buf_4 A X VPWR VGND
MP0 xn A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MN0 xn A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP1 X xn VPWR VPWR sky130_fd_pr__pfet_01v8 W=4.00 L=0.15
MN1 X xn VGND VGND sky130_fd_pr__nfet_01v8 W=2.60 L=0.15
.ENDS
