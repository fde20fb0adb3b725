* dulvar_icg_1: GCLK = CLK and the GATE value latched while CLK = 0
* clocked-inverter latch, transparent while CLK = 0, then a nand and an output inverter
.SUBCKT dulvar_icg_1 CLK GATE GCLK VPWR VGND
* local clock inverter
MPK clk_n CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNK clk_n CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* input tristate, driving x while CLK = 0
MPG tg GATE VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPT x CLK tg VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNT x clk_n tn VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNG tn GATE VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* latch inverter
MPL m x VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNL m x VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* feedback tristate, driving x while CLK = 1
MPF fp m VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPC x clk_n fp VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNC x CLK fn VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNF fn m VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* nand of the latched enable and CLK
MPA gclk_n m VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPB gclk_n CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNA gclk_n m na VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB na CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter
MPO GCLK gclk_n VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MNO GCLK gclk_n VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS
