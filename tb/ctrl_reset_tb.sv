// Reset test of ctrl: no output or window bit may be X or Z once EN has been low

`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       en;
    logic       test;
    logic [7:0] code_in;
    logic       dec;
    logic       far_above, far_below, deep_below;
    logic [7:0] sw;
    logic       pd, bleed, boost, ready, latch_en;

    ctrl dut (
        .clk(clk), .en(en), .test(test), .code_in(code_in), .dec(dec),
        .far_above(far_above), .far_below(far_below), .deep_below(deep_below),
        .sw(sw), .pd(pd), .bleed(bleed), .boost(boost), .ready(ready), .latch_en(latch_en)
    );

    always #25 clk = ~clk;

    int unknowns = 0;
    int samples = 0;

    task automatic count(input string where);
        logic [12:0] outputs;
        logic [2:0]  window;
        outputs = {sw, pd, bleed, boost, ready, latch_en};
        window = dut.window;
        samples++;
        foreach (outputs[k])
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknowns++;
                $display("unknown output bit %0d (%b) %s", k, outputs[k], where);
            end
        foreach (window[k])
            if (window[k] !== 1'b0 && window[k] !== 1'b1) begin
                unknowns++;
                $display("unknown window bit %0d (%b) %s", k, window[k], where);
            end
    endtask

    task automatic count_clocks(input int clocks, input string where);
        repeat (clocks) begin
            @(negedge clk);
            #1 count(where);
        end
    endtask

    // A decision pattern that takes the controller through CHARGE, SEARCH and
    // TRACK, and flags that then step the code and restart the search.
    int edge_count = 0;
    always @(posedge clk)
        if (en === 1'b1) begin
            edge_count++;
            dec <= edge_count < 6 ? 1'b1 : edge_count[1];
            case (edge_count < 32 ? 0 : edge_count[4:2])
                1:       {far_above, far_below, deep_below} <= 3'b100;
                3:       {far_above, far_below, deep_below} <= 3'b010;
                5:       {far_above, far_below, deep_below} <= 3'b011;
                default: {far_above, far_below, deep_below} <= 3'b000;
            endcase
        end

    initial begin
        // power-up with every input unknown, then EN low with the clock running
        en = 1'bx;
        test = 1'bx;
        code_in = 8'bx;
        dec = 1'bx;
        {far_above, far_below, deep_below} = 3'bx;
        #10 en = 1'b0;
        count_clocks(4, "with EN low after power-up");

        // EN high, CODE still unknown outside TEST
        test = 1'b0;
        dec = 1'b1;
        {far_above, far_below, deep_below} = 3'b000;
        @(posedge clk);
        #1 en = 1'b1;
        count_clocks(60, "after EN rose");

        // EN low from TRACK, and a second wake-up
        #10 en = 1'b0;
        #1 count("1 ns after EN fell");
        count_clocks(4, "with EN low after TRACK");
        edge_count = 0;
        @(posedge clk);
        #1 en = 1'b1;
        count_clocks(60, "after EN rose again");

        $display("reset test: %0d samples of 13 output and 3 window bits", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
