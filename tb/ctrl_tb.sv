// Self-checking testbench of ctrl around a discrete RC plant

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real VDD = 1.2;
    localparam real VREF = 0.9;
    localparam real C_OUT = 1e-9;
    localparam real I_LSB = 17e-6;
    localparam real HALF_CLOCK = 25e-9;
    localparam int CHARGE_CODE = 160;
    localparam int WAKE_CLOCKS = 600;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       test = 1'b0;
    logic [7:0] code_in = '0;
    logic       dec = 1'b1;
    logic [7:0] sw;
    logic       pd, bleed, boost, ready, latch_en;

    ctrl #(.CHARGE_CODE(CHARGE_CODE)) dut (
        .clk(clk), .en(en), .test(test), .code_in(code_in), .dec(dec),
        .sw(sw), .pd(pd), .bleed(bleed), .boost(boost), .ready(ready), .latch_en(latch_en)
    );

    // 20 MHz clock
    always #25 clk = ~clk;

    // plant, one step per half clock in the middle of the half
    // The load is a resistor that draws the target code's current at VREF.
    real vout = 0.0;
    real r_load = 1e6;

    initial begin
        #12.5;
        forever begin
            vout = vout + (real'(sw) * I_LSB - vout / r_load) * HALF_CLOCK / C_OUT;
            if (vout < 0.0) vout = 0.0;
            if (vout > VDD) vout = VDD;
            #25;
        end
    end

    // latch samples on the rising edge, the controller reads on the falling edge
    always @(posedge clk) dec <= (vout < VREF);

    int failures = 0;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    task automatic check_off(input string where);
        check(sw == 0 && pd && !latch_en && !ready && !bleed,
              $sformatf("%s: OFF outputs sw=%0d pd=%b latch_en=%b ready=%b bleed=%b",
                        where, sw, pd, latch_en, ready, bleed));
    endtask

    // wake-up from a given output voltage to a given target code
    task automatic wake(input real v_start, input int target);
        int clocks;
        int bleed_clocks;
        int entry;

        en = 1'b0;
        repeat (4) @(negedge clk);
        #5;
        check_off($sformatf("before wake from %.1f V to %0d", v_start, target));

        vout = v_start;
        r_load = VREF / (real'(target) * I_LSB);
        @(posedge clk);
        #1 en = 1'b1;

        clocks = 0;
        bleed_clocks = 0;
        while (!ready && clocks < WAKE_CLOCKS) begin
            @(negedge clk);
            #1;
            clocks++;
            if (bleed) bleed_clocks++;
        end
        entry = int'(sw);

        if (!ready)
            check(1'b0, $sformatf("wake from %.1f V to %0d: no TRACK after %0d clocks",
                                  v_start, target, WAKE_CLOCKS));
        else
            check(entry >= target - 4 && entry <= target + 4,
                  $sformatf("wake from %.1f V to %0d: code %0d at TRACK entry", v_start, target, entry));
        $display("wake from %.1f V to code %3d: TRACK after %3d clocks, entry code %3d, bleed %0d clocks, vout %.3f V",
                 v_start, target, clocks, entry, bleed_clocks, vout);

        // asynchronous OFF from TRACK
        repeat (20) @(negedge clk);
        #12 en = 1'b0;
        #1 check_off("EN low in TRACK");
    endtask

    // forced codes
    task automatic forced;
        en = 1'b0;
        vout = VREF;
        r_load = VREF / (50.0 * I_LSB);
        repeat (2) @(negedge clk);
        #1 en = 1'b1;
        repeat (20) @(negedge clk);

        code_in = 8'd37;
        #1 test = 1'b1;
        repeat (4) @(negedge clk);
        foreach (code_in[k]) begin
            code_in = 8'(1 << k) ^ 8'h5a;
            @(negedge clk);
            #1 check(sw == code_in && latch_en && !ready && !pd && !bleed,
                     $sformatf("FORCED: sw=%0d code_in=%0d latch_en=%b ready=%b pd=%b bleed=%b",
                               sw, code_in, latch_en, ready, pd, bleed));
        end

        test = 1'b0;
        repeat (3) @(negedge clk);
        #1 check(sw == 8'(CHARGE_CODE) && !ready && latch_en,
                 $sformatf("TEST low: sw=%0d, expected the charge code", sw));
        en = 1'b0;
        #1 check_off("EN low after FORCED");
    endtask

    initial begin
        automatic real starts[3] = '{0.0, 0.6, VDD};
        automatic int targets[5] = '{3, 31, 56, 123, 250};

        foreach (starts[s])
            foreach (targets[t])
                wake(starts[s], targets[t]);
        forced();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
