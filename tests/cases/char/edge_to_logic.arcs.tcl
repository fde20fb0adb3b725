latch -data D -enable GATE
pin D input
pin GATE input -clock
pin Q output -function IQ
pin Y output -function {!D}
arc D Q -sense positive_unate -when GATE
arc D Y -sense negative_unate
arc GATE Q -type rising_edge
arc GATE Y -type rising_edge
