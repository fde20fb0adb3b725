drive 1
latch -data D -enable GATE

# D toggles while the latch is opaque, GATE with Q equal to D
pin D input -state {GATE 0} -power !GATE
pin GATE input -clock -state {D 0} -power ""
pin Q output -function IQ
pin Q_N output -function IQ_N

arc D Q -sense positive_unate -when GATE
arc D Q_N -sense negative_unate -when GATE
arc GATE Q -type rising_edge
arc GATE Q_N -type rising_edge
constraint D GATE -edge falling
pulse GATE -level high
