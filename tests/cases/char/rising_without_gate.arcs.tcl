latch -data D -enable GATE
pin D input
pin GATE input -clock
pin Q output -function IQ
arc D Q -sense positive_unate -when GATE
constraint D GATE -edge rising
