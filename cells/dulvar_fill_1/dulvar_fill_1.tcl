frame dulvar_fill_1 1 [file join $cell_dir dulvar_fill_1.cdl] SPACER
