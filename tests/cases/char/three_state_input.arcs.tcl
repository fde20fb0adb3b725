pin A input -three_state TE_B
pin TE_B input
pin Z output -function A
arc A Z -sense positive_unate
arc TE_B Z -sense positive_unate
