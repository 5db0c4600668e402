// Controller of the misty-drop regulator. After EN rises it drives a high
// charge code until the comparator first reads "above", or for at most
// CHARGE_CLOCKS clocks, then runs a search whose step only halves, and
// tracks the load one LSB per clock with a proportional kick of P LSB. The
// clocks that CHARGE took sort the wake-up into a class, which sets where the
// search starts, its step and its kick, and the fastest class walks half an
// LSB. TRACK is settled, and READY rises, at its first turn from "above" to
// "below". From then on the window detector's flags take over outside its
// inner edges: the code moves by a share of itself each clock (below the
// window the share taken at the first clock of the run), and below the deep
// edge the search restarts upward. "Far above" at code 0 arms the bleed
// until the next "below". Registers update on the falling edge of the clock
// gated by EN; in a settled TRACK inside the window only the accumulator, the
// code, the decision, the run flag and the window samples are clocked.

module ctrl #(
    parameter int CHARGE_CODE = 170,
    parameter int CHARGE_CLOCKS = 14,
    parameter int P = 2,
    // classes by the clocks CHARGE took to the first "above"
    parameter int STRONG_CLOCKS = 3,
    parameter int LIGHT_CLOCKS = 4,
    parameter int MID_CLOCKS = 6,
    // search start of each class: accumulator, step and kick
    parameter int STRONG_ACC = 0,
    parameter int STRONG_STEP = 16,
    parameter int STRONG_KICK = 24,
    parameter int LIGHT_ACC = 48,
    parameter int LIGHT_STEP = 12,
    parameter int LIGHT_KICK = 16,
    parameter int MID_ACC = 16,
    parameter int MID_STEP = 12,
    parameter int MID_KICK = 24,
    parameter int SLOW_ACC = 146,
    parameter int SLOW_STEP = 12,
    parameter int SLOW_KICK = 12,
    // outside the window: the share of the code below and above it, the
    // least share above, and the restarted search
    parameter int SHIFT_BELOW = 2,
    parameter int SHIFT_ABOVE = 3,
    parameter int FLOOR_ABOVE = 4,
    parameter int BOOST_STEP = 48,
    parameter int BOOST_KICK = 16
) (
    input  logic       clk,
    input  logic       en,
    input  logic       test,
    input  logic [7:0] code_in,
    input  logic       dec,
    input  logic       far_above,
    input  logic       far_below,
    input  logic       deep_below,
    output logic [7:0] sw,
    output logic       pd,
    output logic       bleed,
    output logic       boost,
    output logic       ready,
    output logic       latch_en
);

    // Illegal codes must reach the OFF branch, so synthesis keeps the encoding.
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

    // one half-LSB step of the fine walk on {acc, half}, clamped to 0..511
    function automatic logic [8:0] walk_half(input logic [8:0] from, input logic up);
        if (up) return (from == 9'd511) ? from : from + 9'd1;
        return (from == 9'd0) ? from : from - 9'd1;
    endfunction

    function automatic int max(input int a, input int b);
        return a > b ? a : b;
    endfunction

    function automatic int clamp(input int value);
        return value < 0 ? 0 : value > 255 ? 255 : value;
    endfunction

    localparam int STRONG_EXIT = clamp(STRONG_ACC - STRONG_KICK);
    localparam int LIGHT_EXIT = clamp(LIGHT_ACC - LIGHT_KICK);
    localparam int MID_EXIT = clamp(MID_ACC - MID_KICK);
    localparam int SLOW_EXIT = clamp(SLOW_ACC - SLOW_KICK);
    localparam int TIMEOUT_ACC = clamp(CHARGE_CODE + SLOW_STEP);
    localparam int TIMEOUT_EXIT = clamp(TIMEOUT_ACC + SLOW_KICK);
    localparam int STEP_MAX = max(max(max(STRONG_STEP, LIGHT_STEP), max(MID_STEP, SLOW_STEP)), BOOST_STEP);
    localparam int STEP_BITS = $clog2(STEP_MAX + 1);
    localparam int COUNT_BITS = $clog2(CHARGE_CLOCKS + 1);
    localparam int SHARE_BITS = 8 - SHIFT_BELOW;

    // wake-up classes
    typedef enum logic [1:0] {
        SLOW   = 2'd0,
        MID    = 2'd1,
        LIGHT  = 2'd2,
        STRONG = 2'd3
    } class_t;

    // registers
    logic [1:0]            en_sync;
    logic [1:0]            test_sync;
    (* fsm_encoding = "none" *) state_t state;
    logic [COUNT_BITS-1:0] charge_count;
    logic [STEP_BITS-1:0]  step;
    logic [7:0]            acc;
    logic [7:0]            code;
    logic                  half;
    logic                  last;
    logic                  settled;
    logic                  boosting;
    logic [2:0]            window;
    logic                  below_run;
    logic [SHARE_BITS-1:0] run_share;
    class_t                charge_class;

    // next state
    state_t                state_next;
    logic [COUNT_BITS-1:0] count_next;
    logic [STEP_BITS-1:0]  step_next;
    logic [7:0]            acc_next, code_next, kick;
    logic                  half_next;
    logic                  forced, settled_next, bleed_next, running_next;
    logic                  above_far, below_far, below_deep, restart, coarse;
    logic [7:0]            share, lead_share, move, lead;
    logic                  up;
    class_t                leave_class, class_next;
    logic [STEP_BITS-1:0]  class_step;

    // clock gates
    logic gclk, core_clk, control_clk, test_clk, share_clk;
    logic control_on, test_on, step_up;

    assign control_on = (state != TRACK) || !settled || test_sync[1] || (window != '0) || bleed;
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
    // run_share loads only at a step up from below the window
    clock_gate share_gate   (.clk(core_clk), .gate(step_up),    .gclk(share_clk));

    // The class that CHARGE would give if it ended at this clock, and the
    // search step that goes with it. A time-out is always SLOW.
    always_comb
        if (charge_count < COUNT_BITS'(STRONG_CLOCKS))     leave_class = STRONG;
        else if (charge_count < COUNT_BITS'(LIGHT_CLOCKS)) leave_class = LIGHT;
        else if (charge_count < COUNT_BITS'(MID_CLOCKS))   leave_class = MID;
        else                                                leave_class = SLOW;
    always_comb
        if (state == CHARGE) class_next = leave_class;
        else                 class_next = charge_class;
    always_comb
        case (leave_class)
            STRONG:  class_step = STEP_BITS'(STRONG_STEP);
            LIGHT:   class_step = STEP_BITS'(LIGHT_STEP);
            MID:     class_step = STEP_BITS'(MID_STEP);
            default: class_step = STEP_BITS'(SLOW_STEP);
        endcase

    // window flags as sampled with the latch
    assign {above_far, below_far, below_deep} = window;
    assign restart = (state == TRACK) && settled && below_deep;
    assign coarse = (state == TRACK) && settled && !below_deep && (above_far || below_far);
    assign step_up = coarse && below_far;
    // Below the window the share is taken of the code at the first step of a
    // run of steps up and held through the run, so that the step does not
    // grow with the code it raises (R21): compounded, it overshot the load
    // by the two clocks that VOUT lags the flag. The share above is the
    // smaller, against the cycle of R21 at the supply crossings. It moves the
    // accumulator by at least FLOOR_ABOVE, so that a released load drains it
    // in a few clocks, but the floor does not lead the code, which would
    // leave the accumulator stale above code 0.
    always_comb
        if (below_far) begin
            if (below_run)
                share = 8'(run_share);
            else
                share = (acc >> SHIFT_BELOW) == 0 ? 8'd1 : acc >> SHIFT_BELOW;
            lead_share = share;
        end else begin
            share = (acc >> SHIFT_ABOVE) < 8'(FLOOR_ABOVE) ? 8'(FLOOR_ABOVE) : acc >> SHIFT_ABOVE;
            lead_share = acc >> SHIFT_ABOVE;
        end

    // SEARCH and TRACK share one walk: step is 1 throughout TRACK, and the
    // kick changes from the class kick to P.
    assign forced = test_sync[1];
    always_comb
        if (state == TRACK) kick = 8'(P);
        else if (boosting) kick = 8'(BOOST_KICK);
        else case (charge_class)
            STRONG:  kick = 8'(STRONG_KICK);
            LIGHT:   kick = 8'(LIGHT_KICK);
            MID:     kick = 8'(MID_KICK);
            default: kick = 8'(SLOW_KICK);
        endcase
    // One walk serves SEARCH and TRACK: the move of the accumulator, the lead
    // of the code over it, and their direction.
    always_comb
        if (restart) begin
            move = 8'(BOOST_STEP);
            lead = 8'(BOOST_KICK);
            up = 1'b1;
        end else if (coarse) begin
            move = share;
            lead = {lead_share[6:0], 1'b0} + 8'(P);
            up = below_far;
        end else begin
            move = 8'(step_next);
            lead = kick;
            up = dec;
        end

    // A restarted search halves its step at every clock.
    assign step_next = (state == SEARCH && (dec != last || boosting) && step > 1) ? step >> 1 : step;
    assign running_next = (state_next == SEARCH) || (state_next == TRACK);
    assign settled_next = running_next && (settled || (state == TRACK && dec && !last));

    always_comb begin
        state_next = state;
        count_next = charge_count;
        acc_next = acc;
        code_next = code;
        half_next = 1'b0;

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
                        case (leave_class)
                            STRONG: begin
                                acc_next = 8'(STRONG_ACC);
                                code_next = 8'(STRONG_EXIT);
                            end
                            LIGHT: begin
                                acc_next = 8'(LIGHT_ACC);
                                code_next = 8'(LIGHT_EXIT);
                            end
                            MID: begin
                                acc_next = 8'(MID_ACC);
                                code_next = 8'(MID_EXIT);
                            end
                            default: begin
                                acc_next = 8'(SLOW_ACC);
                                code_next = 8'(SLOW_EXIT);
                            end
                        endcase
                    end else if (charge_count == COUNT_BITS'(CHARGE_CLOCKS - 1)) begin
                        state_next = SEARCH;
                        acc_next = 8'(TIMEOUT_ACC);
                        code_next = 8'(TIMEOUT_EXIT);
                    end
                end

                // In the STRONG class TRACK walks {acc, half} by half an LSB.
                SEARCH, TRACK: begin
                    if (state == TRACK && !restart && !coarse && charge_class == STRONG)
                        {acc_next, half_next} = walk_half({acc, half}, dec);
                    else
                        acc_next = walk(acc, move, up);
                    code_next = walk(acc_next, lead, up);
                    if (restart)
                        state_next = SEARCH;
                    else if (state == SEARCH && step_next == 1)
                        state_next = TRACK;
                end

                default: begin
                    state_next = OFF;
                    code_next = '0;
                end
            endcase
        end
    end

    // Until TRACK has turned from "above" to "below" the bleed runs at code 0 while
    // VOUT is above, and after that "far above" at code 0 arms it. It holds
    // until the next "below".
    assign bleed_next = running_next && !dec
                        && (bleed || ((above_far || !settled_next) && code_next == 0));

    // accumulator, code and decision, and whether this clock stepped up from
    // below the window (on the ungated clock, so that a run ends when the flag
    // drops)
    always_ff @(posedge core_clk or negedge en)
        if (!en) begin
            acc <= '0;
            code <= '0;
            half <= 1'b0;
            last <= 1'b0;
            below_run <= 1'b0;
        end else begin
            acc <= acc_next;
            code <= code_next;
            half <= half_next;
            last <= (state_next == SEARCH || state_next == TRACK) ? dec : 1'b0;
            below_run <= step_up;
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
            bleed <= 1'b0;
            boost <= 1'b0;
            settled <= 1'b0;
            boosting <= 1'b0;
            charge_class <= SLOW;
        end else begin
            en_sync <= {en_sync[0], 1'b1};
            state <= state_next;
            charge_count <= count_next;
            step <= (state == CHARGE) ? class_step : restart ? STEP_BITS'(BOOST_STEP) : step_next;
            charge_class <= class_next;
            pd <= (state_next == OFF);
            latch_en <= (state_next != OFF);
            settled <= settled_next;
            boosting <= (state_next == SEARCH) && (boosting || restart);
            // The control clock stops in a settled TRACK only with bleed low
            // and no flag, so bleed and boost are never left on. The boost
            // adds to the bleed while VOUT is far above, and in the STRONG
            // class's search after CHARGE, where it must not wait for the
            // flag on the fast charge ramp.
            bleed <= bleed_next;
            boost <= bleed_next && (above_far || (!settled_next && class_next == STRONG
                                                  && state_next == SEARCH));
        end

    // the share of a run of steps up from below the window
    always_ff @(posedge share_clk or negedge en)
        if (!en)
            run_share <= '0;
        else
            run_share <= share[SHARE_BITS-1:0];

    // window flags, sampled on the latch's edge
    always_ff @(posedge gclk or negedge en)
        if (!en)
            window <= '0;
        else
            window <= {far_above, far_below, deep_below};

    // test synchroniser
    always_ff @(posedge test_clk or negedge en)
        if (!en)
            test_sync <= '0;
        else
            test_sync <= {test_sync[0], test};

    // READY is never high while the window's rules are disarmed (R29), so a
    // load that starts with READY meets them armed. It holds through a
    // restarted search.
    assign sw = code;
    assign ready = settled;

endmodule
