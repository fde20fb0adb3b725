clock_gate -clock CLK -enable GATE
pin CLK input -clock
pin GATE input
pin GCLK output -function CLK&IQ
arc CLK GCLK -sense positive_unate -when GATE
constraint GATE CLK -edge rising
