pin A input
pin TE_B input
pin Z output -function A -three_state TE_B
arc A Z -sense positive_unate -when !TE_B
arc TE_B Z -type three_state_enable -sense negative_unate
arc TE_B Z -type three_state_disable
