// Controller of the misty-drop regulator. After EN rises it drives a high
// charge code until the comparator first reads "above", or for at most
// CHARGE_CLOCKS clocks, then runs a search whose step only halves, and
// finally tracks the load one LSB per clock with a proportional kick of P
// LSB. Every register updates on the falling edge of the clock gated by EN,
// and once TRACK has seen its first "below" only the accumulator, the code
// and the decision flip-flop are clocked.

module ctrl #(
    parameter int CHARGE_CODE = 170,
    parameter int CHARGE_CLOCKS = 14,
    parameter int STEP0 = 24,
    parameter int KICK = 24,
    parameter int P = 2
) (
    input  logic       clk,
    input  logic       en,
    input  logic       test,
    input  logic [7:0] code_in,
    input  logic       dec,
    output logic [7:0] sw,
    output logic       pd,
    output logic       bleed,
    output logic       ready,
    output logic       latch_en
);

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        CHARGE = 3'd1,
        SEARCH = 3'd2,
        TRACK  = 3'd3,
        FORCED = 3'd4
    } state_t;

    // one step of the walk, clamped to 0..255
    function automatic logic [7:0] walk(input logic [7:0] from, input logic [7:0] amount, input logic up);
        logic [9:0] value;
        value = up ? {2'b00, from} + {2'b00, amount} : {2'b00, from} - {2'b00, amount};
        if (value[9]) return 8'd0;
        if (value[8]) return 8'd255;
        return value[7:0];
    endfunction

    function automatic int clamp(input int value);
        return value < 0 ? 0 : value > 255 ? 255 : value;
    endfunction

    localparam int CHARGE_ACC = clamp(CHARGE_CODE - STEP0);
    localparam int CHARGE_EXIT = clamp(CHARGE_ACC - KICK);
    localparam int TIMEOUT_ACC = clamp(CHARGE_CODE + STEP0);
    localparam int TIMEOUT_EXIT = clamp(TIMEOUT_ACC + KICK);
    localparam int STEP_BITS = $clog2(STEP0 + 1);
    localparam int COUNT_BITS = $clog2(CHARGE_CLOCKS + 1);

    // registers
    logic [1:0]            en_sync;
    logic [1:0]            test_sync;
    state_t                state;
    logic [COUNT_BITS-1:0] charge_count;
    logic [STEP_BITS-1:0]  step;
    logic [7:0]            acc;
    logic [7:0]            code;
    logic                  last;
    logic                  settled;

    // next state
    state_t                state_next;
    logic [COUNT_BITS-1:0] count_next;
    logic [STEP_BITS-1:0]  step_next;
    logic [7:0]            acc_next, code_next, kick;
    logic                  forced, settled_next;

    // clock gates
    logic gclk, core_clk, control_clk, test_clk;
    logic control_on, test_on;

    assign control_on = (state != TRACK) || !settled || test_sync[1];
    assign test_on = test || test_sync[0] || test_sync[1];

    // One inverter after the input gate turns the falling edge of the gated
    // clock into the rising edge of every register clock. The group gates
    // then see the usual polarity, and nothing toggles while EN is low.
    clock_gate input_gate (.clk(clk), .gate(en), .gclk(gclk));
    clock_invert input_invert (.clk(gclk), .clk_n(core_clk));

    // TEST reaches the gate latch without a synchroniser. It is a static pin,
    // and the latch has the whole high phase of CLK to settle before the edge
    // it gates.
    clock_gate control_gate (.clk(core_clk), .gate(control_on), .gclk(control_clk));
    clock_gate test_gate    (.clk(core_clk), .gate(test_on),    .gclk(test_clk));

    // SEARCH and TRACK share one walk: step is 1 throughout TRACK, and the
    // kick changes from KICK to P.
    assign forced = test_sync[1];
    assign kick = (state == TRACK) ? 8'(P) : 8'(KICK);
    assign step_next = (state == SEARCH && dec != last && step > 1) ? step >> 1 : step;
    assign settled_next = (state_next == TRACK) && (settled || (state == TRACK && dec));

    always_comb begin
        state_next = state;
        count_next = charge_count;
        acc_next = acc;
        code_next = code;

        if (forced && en_sync[1]) begin
            state_next = FORCED;
            code_next = code_in;
        end else begin
            case (state)
                OFF:
                    if (en_sync[1]) begin
                        state_next = CHARGE;
                        count_next = '0;
                        code_next = 8'(CHARGE_CODE);
                    end

                FORCED: begin
                    state_next = CHARGE;
                    count_next = '0;
                    code_next = 8'(CHARGE_CODE);
                end

                // A load above the charge code's current never gives an
                // "above", so the walk then starts upward after the time-out.
                CHARGE: begin
                    count_next = charge_count + 1'b1;
                    if (!dec) begin
                        state_next = SEARCH;
                        acc_next = 8'(CHARGE_ACC);
                        code_next = 8'(CHARGE_EXIT);
                    end else if (charge_count == COUNT_BITS'(CHARGE_CLOCKS - 1)) begin
                        state_next = SEARCH;
                        acc_next = 8'(TIMEOUT_ACC);
                        code_next = 8'(TIMEOUT_EXIT);
                    end
                end

                SEARCH, TRACK: begin
                    acc_next = walk(acc, 8'(step_next), dec);
                    code_next = walk(acc_next, kick, dec);
                    if (step_next == 1)
                        state_next = TRACK;
                end

                default: ;
            endcase
        end
    end

    // accumulator, code and decision
    always_ff @(posedge core_clk or negedge en)
        if (!en) begin
            acc <= '0;
            code <= '0;
            last <= 1'b0;
        end else begin
            acc <= acc_next;
            code <= code_next;
            last <= (state_next == SEARCH || state_next == TRACK) ? dec : 1'b0;
        end

    // sequence and outputs
    always_ff @(posedge control_clk or negedge en)
        if (!en) begin
            en_sync <= '0;
            state <= OFF;
            charge_count <= '0;
            step <= '0;
            pd <= 1'b1;
            latch_en <= 1'b0;
            ready <= 1'b0;
            bleed <= 1'b0;
            settled <= 1'b0;
        end else begin
            en_sync <= {en_sync[0], 1'b1};
            state <= state_next;
            charge_count <= count_next;
            step <= (state == CHARGE) ? STEP_BITS'(STEP0) : step_next;
            pd <= (state_next == OFF);
            latch_en <= (state_next != OFF);
            ready <= (state_next == TRACK);
            settled <= settled_next;
            // The control clock stops once settled is set, so bleed is
            // cleared on that same edge (dec is high there).
            bleed <= (state_next == SEARCH || (state_next == TRACK && !settled_next))
                     && (code_next == 0) && !dec;
        end

    // test synchroniser
    always_ff @(posedge test_clk or negedge en)
        if (!en)
            test_sync <= '0;
        else
            test_sync <= {test_sync[0], test};

    assign sw = code;

endmodule
