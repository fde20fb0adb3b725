drive 1

# A toggles while the driver is off, TE_B with A low
pin A input -state {TE_B 1} -power TE_B
pin TE_B input -state {A 0}
pin Z output -function A -three_state TE_B

arc A Z -sense positive_unate -when !TE_B
arc TE_B Z -type three_state_enable
arc TE_B Z -type three_state_disable
