pin A input
pin Y output -function {!A}
arc A Y
