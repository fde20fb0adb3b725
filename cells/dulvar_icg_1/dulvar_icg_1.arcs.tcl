drive 1
clock_gate -clock CLK -enable GATE -output GCLK

# CLK toggles with the gate shut, GATE while the latch is open
pin CLK input -clock -state {GATE 0} -power !GATE
pin GATE input -state {CLK 0} -power !CLK
pin GCLK output -function CLK&IQ

arc CLK GCLK -sense positive_unate -when GATE
constraint GATE CLK -edge rising
