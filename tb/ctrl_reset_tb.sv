// Reset test of ctrl: no output may be unknown once EN has been low

`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       en;
    logic       test = 1'b0;
    logic [7:0] code_in = '0;
    logic       dec = 1'b1;
    logic [7:0] sw;
    logic       pd, bleed, boost, ready, latch_en;

    ctrl dut (
        .clk(clk), .en(en), .test(test), .code_in(code_in), .dec(dec),
        .sw(sw), .pd(pd), .bleed(bleed), .boost(boost), .ready(ready), .latch_en(latch_en)
    );

    always #25 clk = ~clk;

    int unknowns = 0;

    task automatic count(input string where);
        logic [12:0] outputs;
        outputs = {sw, pd, bleed, boost, ready, latch_en};
        foreach (outputs[k])
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknowns++;
                $display("unknown output bit %0d %s", k, where);
            end
    endtask

    // EN is undriven at power-up, then held low for four clocks with the clock running
    initial begin
        en = 1'bx;
        #10 en = 1'b0;
        repeat (4) @(negedge clk);
        #1 count("with EN low");

        en = 1'b1;
        repeat (6) @(negedge clk);
        #1 count("after EN high");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
