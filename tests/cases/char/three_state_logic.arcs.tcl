pin A input
pin B input
pin TE_B input
pin Z output -function {A&B} -three_state TE_B
arc A Z -sense positive_unate -when !TE_B&B
arc B Z -sense positive_unate -when !TE_B&A
arc TE_B Z -type three_state_enable
arc TE_B Z -type three_state_disable
