// ctrl with one input and one output vector, for d_cosim

module ctrl_cosim (
    input  wire [11:0] in_vec,
    output wire [12:0] out_vec
);

    wire [7:0] sw;
    wire       pd, bleed, boost, ready, latch_en;

    ctrl core (
        .clk(in_vec[11]),
        .en(in_vec[10]),
        .test(in_vec[9]),
        .dec(in_vec[8]),
        .code_in(in_vec[7:0]),
        .sw(sw),
        .pd(pd),
        .bleed(bleed),
        .boost(boost),
        .ready(ready),
        .latch_en(latch_en)
    );

    assign out_vec = {sw, pd, bleed, boost, ready, latch_en};

endmodule
