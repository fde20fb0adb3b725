physical fill
pin A input
