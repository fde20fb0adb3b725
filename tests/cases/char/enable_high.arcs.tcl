drive 2
pin A input -state {EN 0} -power !EN
pin EN input -state {A 0}
pin Z output -function {!A} -three_state !EN
arc A Z -sense negative_unate -when EN
arc EN Z -type three_state_enable
arc EN Z -type three_state_disable
