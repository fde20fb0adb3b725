frame dulvar_fill_2 SPACER
sites 2
