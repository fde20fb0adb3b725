drive 2
pin A input
pin Y output -function {!A}
arc A Y -sense negative_unate
