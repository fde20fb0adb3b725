module dulvar_block (
    input  D,
    input  GATE,
    input  SEL,
    input  CLK,
    output Q,
    output R,
    output T
);
    wire d_n;
    wire q_n;
    wire sel_n;
    wire bus;
    wire gclk;
    wire gclk_x;
    wire one;
    wire zero;

    // cell sampler: every row cell with logic, each driving the next
    (* keep *) dulvar_inv_1   sample_inv_d (.A(D), .Y(d_n));
    (* keep *) dulvar_latch_1 sample_latch (.D(d_n), .GATE(GATE), .Q(q_n));
    (* keep *) dulvar_inv_2   sample_inv_q (.A(q_n), .Y(Q));

    // two read drivers on one bus, SEL enabling exactly one of them
    (* keep *) dulvar_inv_1   sample_inv_sel (.A(SEL), .Y(sel_n));
    (* keep *) dulvar_tbufn_1 sample_tbufn_d (.A(d_n), .TE_B(SEL), .Z(bus));
    (* keep *) dulvar_tbufn_1 sample_tbufn_q (.A(q_n), .TE_B(sel_n), .Z(bus));

    // constants: a clock gate held open and a read driver held on
    (* keep *) dulvar_tie_1   sample_tie (.HI(one), .LO(zero));
    (* keep *) dulvar_tbufn_1 sample_tbufn_on (.A(bus), .TE_B(zero), .Z(T));

    // the clock gate, buffered, opens a latch that captures the bus
    (* keep *) dulvar_icg_1   sample_icg (.CLK(CLK), .GATE(one), .GCLK(gclk));
    (* keep *) dulvar_buf_4   sample_buf (.A(gclk), .X(gclk_x));
    (* keep *) dulvar_latch_1 sample_latch_bus (.D(bus), .GATE(gclk_x), .Q(R));

    // one of each fill, so that the block holds every fill cell whatever gaps the fill step meets
    (* keep *) dulvar_fill_1  sample_fill_1 ();
    (* keep *) dulvar_fill_2  sample_fill_2 ();
    (* keep *) dulvar_fill_4  sample_fill_4 ();
endmodule
