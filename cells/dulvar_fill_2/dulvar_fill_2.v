module dulvar_fill_2 ();
endmodule
