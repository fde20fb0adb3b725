module dulvar_fill_1 ();
endmodule
