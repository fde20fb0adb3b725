pin A input
pin B input
pin Y output -function {!A}
arc A B -sense negative_unate
