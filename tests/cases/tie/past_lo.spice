* HI and LO from resistive dividers, for the limits of the tie bench
.subckt past_lo HI LO VPWR VGND
RH1 VPWR HI 9.5k
RH2 HI VGND 90.5k
RL1 VPWR LO 89.5k
RL2 LO VGND 10.5k
X0 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
