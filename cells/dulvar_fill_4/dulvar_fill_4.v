module dulvar_fill_4 ();
endmodule
