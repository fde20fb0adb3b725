pin A input
pin TE_B input
pin Z output -function A -three_state TE_B
pin Y output -function {!A}
arc A Z -sense positive_unate -when !TE_B
arc A Y -sense negative_unate
arc TE_B Z -type three_state_enable
arc TE_B Z -type three_state_disable
arc TE_B Y -type three_state_enable
