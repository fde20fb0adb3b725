pin A input
pin B input
pin Y output -function {!A}
arc A Y -sense negative_unate
