* widths at and above the template's minimums
.SUBCKT sizes A Y VPWR VGND
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN1 Y A VGND VGND sky130_fd_pr__nfet_01v8
+ W=0.65 L=0.15
.ENDS
