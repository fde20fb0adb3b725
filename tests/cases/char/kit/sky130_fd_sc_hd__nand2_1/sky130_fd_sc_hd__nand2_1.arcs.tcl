drive 1
pin A input
pin B input
pin Y output -function {!(A&B)}
arc A Y -sense negative_unate -when B
arc B Y -sense negative_unate -when A
