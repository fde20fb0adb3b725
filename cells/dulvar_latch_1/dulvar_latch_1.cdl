* dulvar_latch_1: Q follows D while GATE = 1 and holds while GATE = 0
* buffered input, transmission gate, tristate feedback, buffered output
.SUBCKT dulvar_latch_1 D GATE Q VPWR VGND
* input inverter
MPI dn D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNI dn D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* transmission gate, open while GATE = 1
MPT x gate_n dn VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNT x GATE dn VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* feedback tristate, driving while GATE = 0
MPC x GATE tp VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPD tp xb VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNC x gate_n tn VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MND tn xb VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* feedback inverter
MPF xb x VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNF xb x VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter
MPO Q x VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.65 L=0.15
MNO Q x VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* local clock inverter
MPK gate_n GATE VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.65 L=0.15
MNK gate_n GATE VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
