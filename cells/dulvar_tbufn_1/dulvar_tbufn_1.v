module dulvar_tbufn_1 (
    input  A,
    input  TE_B,
    output Z
);
    assign Z = TE_B ? 1'bz : A;
endmodule
