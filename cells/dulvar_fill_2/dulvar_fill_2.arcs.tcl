physical fill
