module dulvar_tap_1 ();
endmodule
