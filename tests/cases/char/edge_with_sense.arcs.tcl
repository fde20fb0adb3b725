latch -data D -enable GATE
pin D input
pin GATE input -clock
pin Q output -function IQ
arc D Q -sense positive_unate -when GATE
arc GATE Q -type rising_edge -sense negative_unate
