// Clock cells: kit cells in synthesis, behavioural models in simulation

module clock_gate (
    input  logic clk,
    input  logic gate,
    output logic gclk
);

`ifdef SYNTHESIS
    (* keep *) sg13g2_lgcp_1 kit_gate (.GCLK(gclk), .CLK(clk), .GATE(gate));
`else
    logic gate_latched;

    always_latch
        if (!clk) gate_latched = gate;

    assign gclk = clk & gate_latched;
`endif

endmodule

// One instance, so abc cannot copy the inverter into every flip-flop
module clock_invert (
    input  logic clk,
    output logic clk_n
);

`ifdef SYNTHESIS
    (* keep *) sg13g2_inv_2 kit_inv (.Y(clk_n), .A(clk));
`else
    assign clk_n = ~clk;
`endif

endmodule
