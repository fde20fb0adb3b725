* a tie netlist without its LO port
.subckt no_port HI VPWR VGND
X0 HI VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
