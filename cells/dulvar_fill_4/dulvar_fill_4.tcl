frame dulvar_fill_4 SPACER
sites 4
