// ctrl with one input and one output vector, for d_cosim

module ctrl_cosim (
    input  wire [14:0] in_vec,
    output wire [12:0] out_vec
);

    wire [7:0] sw;
    wire       pd, bleed, boost, ready, latch_en;

    ctrl core (
        .clk(in_vec[14]),
        .en(in_vec[13]),
        .test(in_vec[12]),
        .dec(in_vec[11]),
        .far_above(in_vec[10]),
        .far_below(in_vec[9]),
        .deep_below(in_vec[8]),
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
