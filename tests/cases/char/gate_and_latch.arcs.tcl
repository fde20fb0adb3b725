clock_gate -clock CLK -enable GATE -output GCLK
latch -data GATE -enable CLK
pin CLK input -clock
pin GATE input
pin GCLK output -function CLK&IQ
arc CLK GCLK -sense positive_unate -when GATE
constraint GATE CLK -edge rising
