* an inverter of two kit devices, for a whole run of the characteriser
.subckt tiny_inv A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends tiny_inv
