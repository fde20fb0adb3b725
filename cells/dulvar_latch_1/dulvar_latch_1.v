module dulvar_latch_1 (
    input      D,
    input      GATE,
    output reg Q
);
    always @(*)
        if (GATE)
            Q = D;
endmodule
