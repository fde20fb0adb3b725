* dulvar_tbufn_1: Z = A while TE_B = 0, high impedance while TE_B = 1
* input inverter, enable inverter and a clocked stack with its enable devices at Z
.SUBCKT dulvar_tbufn_1 A TE_B Z VPWR VGND
* input inverter
MPI an A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNI an A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* enable inverter
MPE te TE_B VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNE te TE_B VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* clocked stack, driving Z while TE_B = 0
MPD tp an VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPC Z TE_B tp VPWR sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MNC Z te tn VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MND tn an VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS
