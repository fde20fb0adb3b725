frame dulvar_fill_1 SPACER
sites 1
