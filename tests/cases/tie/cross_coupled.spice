* a tie whose outputs hold each other's device on, so that it keeps a wrong start
.subckt cross_coupled HI LO VPWR VGND
X0 HI LO VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 LO HI VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
