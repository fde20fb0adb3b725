module dulvar_buf_4 (
    input  A,
    output X
);
    assign X = A;
endmodule
