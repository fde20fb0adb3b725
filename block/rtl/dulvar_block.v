module dulvar_block (
    input  D,
    input  GATE,
    input  SEL,
    input  CLK,
    input  EN,
    output Q,
    output R
);
    wire d_n;
    wire q_n;
    wire sel_n;
    wire bus;
    wire gclk;

    // cell sampler: every row cell with logic, each driving the next
    (* keep *) dulvar_inv_1   sample_inv_d (.A(D), .Y(d_n));
    (* keep *) dulvar_latch_1 sample_latch (.D(d_n), .GATE(GATE), .Q(q_n));
    (* keep *) dulvar_inv_1   sample_inv_q (.A(q_n), .Y(Q));

    // two read drivers on one bus, SEL enabling exactly one of them
    (* keep *) dulvar_inv_1   sample_inv_sel (.A(SEL), .Y(sel_n));
    (* keep *) dulvar_tbufn_1 sample_tbufn_d (.A(d_n), .TE_B(SEL), .Z(bus));
    (* keep *) dulvar_tbufn_1 sample_tbufn_q (.A(q_n), .TE_B(sel_n), .Z(bus));

    // a clock gate opening a latch that captures the bus
    (* keep *) dulvar_icg_1   sample_icg (.CLK(CLK), .GATE(EN), .GCLK(gclk));
    (* keep *) dulvar_latch_1 sample_latch_bus (.D(bus), .GATE(gclk), .Q(R));
endmodule
