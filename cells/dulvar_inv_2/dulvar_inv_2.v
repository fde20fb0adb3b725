module dulvar_inv_2 (
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
