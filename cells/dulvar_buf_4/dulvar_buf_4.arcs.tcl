drive 4
pin A input
pin X output -function {A}
arc A X -sense positive_unate
