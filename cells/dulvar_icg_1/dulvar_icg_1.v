module dulvar_icg_1 (
    input  CLK,
    input  GATE,
    output GCLK
);
    reg enable;

    always @(*)
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;
endmodule
