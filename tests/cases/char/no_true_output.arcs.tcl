latch -data D -enable GATE
pin D input
pin GATE input -clock
pin Q_N output -function IQ_N
arc D Q_N -sense negative_unate -when GATE
arc GATE Q_N -type rising_edge
