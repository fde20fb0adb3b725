* dulvar_tie_1: HI = 1 and LO = 0, each from a device's drain
* each output device takes its gate from a diode-connected device, so that
* the cell has one state from any start
.SUBCKT dulvar_tie_1 HI LO VPWR VGND
MPH HI nl VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MND nl nl VGND VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MPD nh nh VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNL LO nh VGND VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ENDS
