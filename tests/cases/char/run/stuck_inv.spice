* an inverter whose output is held low whatever A does: every table job fails
.subckt stuck_inv A Y VPWR VGND
X0 Y VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
R0 Y VGND 1k
.ends stuck_inv
