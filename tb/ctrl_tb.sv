// Self-checking bench of ctrl around a behavioural plant of the regulator

`timescale 1ns / 1ps

module ctrl_tb;

    // documented controller values
    localparam int CHARGE_CODE = 170;
    localparam int CHARGE_CLOCKS = 14;
    localparam int P = 2;
    localparam int STRONG_CLOCKS = 3;
    localparam int LIGHT_CLOCKS = 4;
    localparam int MID_CLOCKS = 6;

    // encodings of the controller's state and class enums
    localparam int OFF = 0, CHARGE = 1, SEARCH = 2, TRACK = 3, FORCED = 4;
    localparam int SLOW = 0, MID = 1, LIGHT = 2, STRONG = 3;

    // search start by class, indexed SLOW, MID, LIGHT, STRONG
    localparam int CLASS_ACC[4] = '{146, 16, 48, 0};
    localparam int CLASS_STEP[4] = '{12, 12, 12, 16};
    localparam int CLASS_KICK[4] = '{12, 24, 16, 24};

    // outside the window
    localparam int SHIFT_BELOW = 2;
    localparam int SHIFT_ABOVE = 3;
    localparam int FLOOR_ABOVE = 4;
    localparam int BOOST_STEP = 48;
    localparam int BOOST_KICK = 16;

    // the share of a code-set step: a quarter of the accumulator below the
    // window, at least 1, and an eighth above it, at least FLOOR_ABOVE; below
    // the window a step that follows a step up keeps the share it was given
    function automatic int coarse_share(input int from, input bit up, input bit in_run, input int held);
        if (up && in_run) return held;
        if (up) return from >> SHIFT_BELOW > 1 ? from >> SHIFT_BELOW : 1;
        return from >> SHIFT_ABOVE > FLOOR_ABOVE ? from >> SHIFT_ABOVE : FLOOR_ABOVE;
    endfunction

    // plant
    localparam real VREF = 0.9;
    localparam real C_OUT = 1e-9;
    localparam real BLEED_AMPS = 0.2e-3;
    localparam real BOOST_AMPS = 0.4e-3;
    localparam real SENSE_AMPS = 1e-6;
    localparam real FOLDBACK_VOLTS = 0.2;
    localparam real FLAT_UNIT_AMPS = 17e-6;
    // The pulldown is sized to take 2 nF below 50 mV in 2 us.
    localparam real PULLDOWN_OHMS = 346.0;

    // judgement
    localparam real CLOCK_NS = 50.0;
    localparam real WAKE_NS = 2000.0;
    localparam real WAKE_HOLD_NS = 500.0;
    localparam real WAKE_BAND = 0.020;
    localparam real OUTPUT_BAND = 0.025;
    localparam real WINDOW_NS = 2000.0;
    // the accumulator's own cycle of a few LSB, plus the kick of P
    localparam int CYCLE_CODES = 8;
    localparam int ENTRY_CODES = 4;
    localparam int PRINT_LIMIT = 5;

    // plants: the first cut's flat LSB, and three corners of the loop model
    localparam int FLAT = 0, SLOW_HOT = 1, TYPICAL = 2, FAST_COLD = 3;

    // wake-up modes
    localparam int FROM_ZERO = 0, FROM_CHARGED = 1, OVERLOADED = 2;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       test = 1'b0;
    logic [7:0] code_in = '0;
    logic       dec = 1'b1;
    logic       far_above = 1'b0;
    logic       far_below = 1'b0;
    logic       deep_below = 1'b0;
    logic [7:0] sw;
    logic       pd, bleed, boost, ready, latch_en;
    logic       dout;

    ctrl dut (
        .clk(clk), .en(en), .test(test), .code_in(code_in), .dec(dec),
        .far_above(far_above), .far_below(far_below), .deep_below(deep_below),
        .sw(sw), .pd(pd), .bleed(bleed), .boost(boost), .ready(ready), .latch_en(latch_en)
    );

    // 20 MHz
    always #25 clk = ~clk;

    // test_mux model
    assign dout = test ? dec : ready;

    int failures = 0;
    int listed_misses = 0;
    string case_name = "start";

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", case_name, message);
    endtask

    bit listed[string];
    bit case_ran[string];
    bit case_missed[string];

    // A check made while listed_key names a listed case counts as a listed miss.
    string listed_key = "";

    task automatic check(input bit condition, input string message);
        if (condition) return;
        if (listed_key != "" && listed.exists(listed_key)) begin
            listed_misses++;
            case_missed[listed_key] = 1'b1;
            $display("MISS %s: %s (listed)", listed_key, message);
        end else
            fail(message);
    endtask

    function automatic int clamp(input int value, input int low, input int high);
        return value < low ? low : value > high ? high : value;
    endfunction

    function automatic string class_name(input int charge_class);
        case (charge_class)
            STRONG:  return "STRONG";
            LIGHT:   return "LIGHT";
            MID:     return "MID";
            default: return "SLOW";
        endcase
    endfunction

    // plant model

    real unit_volts[4][$];
    real unit_amps[4][$];
    real plant_vdd[4] = '{1.2, 1.08, 1.2, 1.32};
    int  plant_delay_ns[4] = '{0, 39, 26, 18};
    string plant_name[4] = '{"flat", "slow_hot", "typ", "fast_cold"};

    // window edges from VREF
    real edge_above[4] = '{0.060, 0.075, 0.060, 0.050};
    real edge_below[4] = '{0.060, 0.075, 0.060, 0.050};
    real edge_deep[4] = '{0.150, 0.170, 0.150, 0.140};

    // unit current against VOUT in "V:uA" pairs, as in the loop model
    task automatic load_table(input int plant, input string pairs);
        int start = 0;
        real volts, micro;
        for (int k = 0; k <= pairs.len(); k++)
            if (k == pairs.len() || pairs[k] == " ") begin
                if (k > start) begin
                    if ($sscanf(pairs.substr(start, k - 1), "%f:%f", volts, micro) != 2)
                        $fatal(1, "unit current table of plant %0d has a bad pair", plant);
                    unit_volts[plant].push_back(volts);
                    unit_amps[plant].push_back(micro * 1e-6);
                end
                start = k + 1;
            end
    endtask

    initial begin
        load_table(SLOW_HOT,
            {"0.00:35.2 0.10:34.6 0.20:33.8 0.30:32.9 0.40:31.9 0.50:30.6 0.60:28.9 ",
             "0.70:26.5 0.75:24.8 0.80:22.8 0.85:20.2 0.90:17.1 0.95:13.3 1.00:8.7 ",
             "1.05:3.5 1.08:0.0"});
        load_table(TYPICAL,
            {"0.00:64.4 0.10:63.2 0.20:62.0 0.30:60.6 0.40:58.9 0.50:56.8 0.60:54.1 ",
             "0.70:50.5 0.75:48.3 0.80:45.6 0.85:42.5 0.90:38.7 0.95:34.3 1.00:29.0 ",
             "1.05:23.0 1.10:16.1 1.15:8.4 1.20:0.0"});
        load_table(FAST_COLD,
            {"0.00:114.6 0.10:112.8 0.20:110.8 0.30:108.5 0.40:105.8 0.50:102.6 ",
             "0.60:98.5 0.70:93.3 0.75:90.2 0.80:86.6 0.85:82.4 0.90:77.6 0.95:72.0 ",
             "1.00:65.5 1.05:58.1 1.10:49.7 1.15:40.2 1.20:29.5 1.25:17.9 1.30:5.3 ",
             "1.32:0.0"});
    end

    function automatic real unit_current(input int plant, input real volts);
        int last;
        if (plant == FLAT) return volts < plant_vdd[FLAT] ? FLAT_UNIT_AMPS : 0.0;
        last = unit_volts[plant].size() - 1;
        if (volts >= unit_volts[plant][last]) return 0.0;
        for (int k = 0; k < last; k++)
            if (volts < unit_volts[plant][k + 1])
                return unit_amps[plant][k] + (unit_amps[plant][k + 1] - unit_amps[plant][k])
                       * (volts - unit_volts[plant][k]) / (unit_volts[plant][k + 1] - unit_volts[plant][k]);
        return 0.0;
    endfunction

    int  plant = TYPICAL;
    real vout = 0.0;
    real load_amps = 0.0;
    real load_ohms = 1e6;
    bit  resistive = 1'b0;
    real history[128];
    int  history_index = 0;

    // case metrics, in ns from t_ref
    real t_ref = 0.0;
    real t_wake = -1.0;
    real band_since = -1.0;
    real window_from = 1e9;
    real window_to = 1e9;
    real window_vmin, window_vmax;
    int  window_cmin, window_cmax, window_csum, window_count;

    function automatic real load_current(input real volts);
        if (resistive) return volts / load_ohms;
        return load_amps * (volts < FOLDBACK_VOLTS ? volts / FOLDBACK_VOLTS : 1.0);
    endfunction

    // Euler step every ns, half a ns away from the clock edges
    initial begin
        real amps, t, seen;
        #0.5;
        forever begin
            amps = real'(sw) * unit_current(plant, vout) - load_current(vout)
                   - (bleed ? BLEED_AMPS * vout / VREF : 0.0)
                   - (boost ? BOOST_AMPS * vout / VREF : 0.0)
                   - (pd ? vout / PULLDOWN_OHMS : 0.0)
                   - SENSE_AMPS * (vout < FOLDBACK_VOLTS ? vout / FOLDBACK_VOLTS : 1.0);
            vout = vout + amps * 1e-9 / C_OUT;
            if (vout < 0.0) vout = 0.0;
            if (vout > plant_vdd[plant]) vout = plant_vdd[plant];
            history[history_index] = vout;
            history_index = (history_index + 1) % 128;

            // window flags through the comparator's lag, all low in power-down
            seen = vout_seen();
            far_above = en && seen > VREF + edge_above[plant];
            far_below = en && seen < VREF - edge_below[plant];
            deep_below = en && seen < VREF - edge_deep[plant];

            t = $realtime - t_ref;
            if (vout >= VREF - WAKE_BAND && vout <= VREF + WAKE_BAND) begin
                if (band_since < 0.0) band_since = t;
                if (t_wake < 0.0 && t - band_since >= WAKE_HOLD_NS) t_wake = band_since;
            end else
                band_since = -1.0;
            if (t >= window_from && t < window_to) begin
                if (vout < window_vmin) window_vmin = vout;
                if (vout > window_vmax) window_vmax = vout;
            end
            #1;
        end
    end

    // comparator as a pure lag, and the latch on the rising edge while enabled
    function automatic real vout_seen();
        return history[(history_index + 127 - plant_delay_ns[plant]) % 128];
    endfunction

    bit latch_sample = 1'b1;
    always @(posedge clk) begin
        latch_sample = vout_seen() < VREF;
        if (latch_en) dec <= latch_sample;
    end

    // reference model

    int       m_state, m_count, m_class, m_step, m_acc, m_half, m_code;
    bit       m_last, m_settled, m_boosting, m_ready, m_bleed, m_boost, m_pd, m_latch_en;
    bit       m_below_run;
    int       m_run_share;
    bit [1:0] m_en_sync, m_test_sync;
    bit [2:0] m_window;
    bit       gate_open = 1'b0;

    // whether the control clock must run at this edge, and whether the model ran
    bit       m_control_on, m_clocked = 1'b0;

    // SEARCH saturation, [0] at 0 and [1] at 255
    int search_saturated[2] = '{0, 0};

    task automatic model_reset();
        m_state = OFF;
        m_count = 0;
        m_class = SLOW;
        m_step = 0;
        m_acc = 0;
        m_half = 0;
        m_code = 0;
        m_last = 0;
        m_settled = 0;
        m_boosting = 0;
        m_ready = 0;
        m_bleed = 0;
        m_boost = 0;
        m_pd = 1;
        m_latch_en = 0;
        m_en_sync = '0;
        m_test_sync = '0;
        m_window = '0;
        m_below_run = 0;
        m_run_share = 0;
    endtask

    initial model_reset();
    always @(negedge en) model_reset();

    task automatic model_edge();
        int  next_state = m_state;
        int  next_count = m_count;
        int  next_class = m_class;
        int  next_step = m_step;
        int  next_acc = m_acc;
        int  next_half = 0;
        int  next_code = m_code;
        int  walked, leave, kick, share;
        bit  d = dec;
        bit  above = m_window[2];
        bit  below = m_window[1];
        bit  deep = m_window[0];
        bit  restart, coarse, running, next_settled, next_bleed;

        m_control_on = m_state != TRACK || !m_settled || m_test_sync[1] || m_window != '0 || m_bleed;
        m_clocked = 1'b1;
        restart = m_state == TRACK && m_settled && deep;
        coarse = m_state == TRACK && m_settled && !deep && (above || below);
        share = coarse_share(m_acc, below, m_below_run, m_run_share);

        if (m_test_sync[1] && m_en_sync[1]) begin
            next_state = FORCED;
            next_code = int'(code_in);
        end else
            case (m_state)
                OFF:
                    if (m_en_sync[1]) begin
                        next_state = CHARGE;
                        next_count = 0;
                        next_code = CHARGE_CODE;
                    end
                FORCED: begin
                    next_state = CHARGE;
                    next_count = 0;
                    next_code = CHARGE_CODE;
                end
                CHARGE: begin
                    next_count = m_count + 1;
                    leave = m_count + 1 <= STRONG_CLOCKS ? STRONG
                          : m_count + 1 <= LIGHT_CLOCKS ? LIGHT
                          : m_count + 1 <= MID_CLOCKS ? MID : SLOW;
                    if (!d) begin
                        next_state = SEARCH;
                        next_class = leave;
                        next_step = CLASS_STEP[leave];
                        next_acc = CLASS_ACC[leave];
                        next_code = clamp(next_acc - CLASS_KICK[leave], 0, 255);
                    end else if (next_count == CHARGE_CLOCKS) begin
                        next_state = SEARCH;
                        next_class = SLOW;
                        next_step = CLASS_STEP[SLOW];
                        next_acc = clamp(CHARGE_CODE + CLASS_STEP[SLOW], 0, 255);
                        next_code = clamp(next_acc + CLASS_KICK[SLOW], 0, 255);
                    end
                end

                // a restarted search halves at every clock
                SEARCH: begin
                    if ((d != m_last || m_boosting) && m_step > 1) next_step = m_step >> 1;
                    if ((m_acc == 0 && !d) || (m_acc == 255 && d)) search_saturated[d]++;
                    kick = m_boosting ? BOOST_KICK : CLASS_KICK[m_class];
                    next_acc = clamp(m_acc + (d ? next_step : -next_step), 0, 255);
                    next_code = clamp(next_acc + (d ? kick : -kick), 0, 255);
                    if (next_step == 1) next_state = TRACK;
                end

                TRACK:
                    if (restart) begin
                        next_state = SEARCH;
                        next_step = BOOST_STEP;
                        next_acc = clamp(m_acc + BOOST_STEP, 0, 255);
                        next_code = clamp(next_acc + BOOST_KICK, 0, 255);
                    end else if (coarse) begin
                        next_acc = clamp(m_acc + (below ? share : -share), 0, 255);
                        next_code = clamp(next_acc + (below ? 2 * share + P : -(2 * (m_acc >> SHIFT_ABOVE) + P)), 0, 255);
                    end else if (m_class == STRONG) begin
                        walked = clamp(2 * m_acc + m_half + (d ? 1 : -1), 0, 511);
                        next_acc = walked >> 1;
                        next_half = walked & 1;
                        next_code = clamp(next_acc + (d ? P : -P), 0, 255);
                    end else begin
                        next_acc = clamp(m_acc + (d ? 1 : -1), 0, 255);
                        next_code = clamp(next_acc + (d ? P : -P), 0, 255);
                    end

                default: begin
                    next_state = OFF;
                    next_code = 0;
                end
            endcase

        running = next_state == SEARCH || next_state == TRACK;
        next_settled = running && (m_settled || (m_state == TRACK && d && !m_last));
        next_bleed = running && !d && (m_bleed || ((above || !next_settled) && next_code == 0));
        m_bleed = next_bleed;
        m_boost = next_bleed && (above || (!next_settled && next_class == STRONG && next_state == SEARCH));
        m_ready = next_settled;
        m_boosting = next_state == SEARCH && (m_boosting || restart);
        m_pd = next_state == OFF;
        m_latch_en = next_state != OFF;
        m_last = running ? d : 1'b0;
        m_settled = next_settled;
        if (coarse && below) m_run_share = share;
        m_below_run = coarse && below;
        m_state = next_state;
        m_count = next_count;
        m_class = next_class;
        m_step = next_step;
        m_acc = next_acc;
        m_half = next_half;
        m_code = next_code;
        m_en_sync = {m_en_sync[0], 1'b1};
        m_test_sync = {m_test_sync[0], test};
    endtask

    // The input gate opens for the falling edge after a rising edge with EN high,
    // and the window flags are sampled on that rising edge.
    always @(posedge clk) begin
        gate_open = en;
        if (en) m_window = {far_above, far_below, deep_below};
    end
    always @(negedge clk) if (en && gate_open) model_edge();

    // checks at every falling edge

    int mismatches = 0;

    // controller state before the edge, read while it is stable
    int pre_state, pre_acc, pre_half, pre_class, pre_step, pre_code, pre_run_share;
    bit pre_settled, pre_boosting, pre_forced, pre_bleed, pre_below_run;
    bit [2:0] pre_window;
    always @(posedge clk) begin
        pre_state = int'(dut.state);
        pre_acc = int'(dut.acc);
        pre_half = int'(dut.half);
        pre_class = int'(dut.charge_class);
        pre_step = int'(dut.step);
        pre_code = int'(sw);
        pre_settled = dut.settled;
        pre_boosting = dut.boosting;
        pre_forced = dut.test_sync[1];
        pre_bleed = bleed;
        pre_below_run = dut.below_run;
        pre_run_share = int'(dut.run_share);
    end

    // rising edges of the gated control clock, counted up to each check
    int control_ticks = 0;
    int edge_ticks = 0;
    always @(posedge dut.control_clk) control_ticks++;

    task automatic compare_model();
        string diff = "";
        if (int'(sw) != m_code) diff = {diff, $sformatf(" sw %0d (model %0d)", sw, m_code)};
        if (pd != m_pd) diff = {diff, $sformatf(" pd %b", pd)};
        if (latch_en != m_latch_en) diff = {diff, $sformatf(" latch_en %b", latch_en)};
        if (ready != m_ready) diff = {diff, $sformatf(" ready %b", ready)};
        if (bleed != m_bleed) diff = {diff, $sformatf(" bleed %b", bleed)};
        if (boost != m_boost) diff = {diff, $sformatf(" boost %b", boost)};
        if (int'(dut.state) != m_state) diff = {diff, $sformatf(" state %0d (model %0d)", dut.state, m_state)};
        if (dut.window != m_window) diff = {diff, $sformatf(" window %b (model %b)", dut.window, m_window)};
        if (m_state == SEARCH || m_state == TRACK) begin
            if (int'(dut.acc) != m_acc) diff = {diff, $sformatf(" acc %0d (model %0d)", dut.acc, m_acc)};
            if (int'(dut.half) != m_half) diff = {diff, $sformatf(" half %0d (model %0d)", dut.half, m_half)};
            if (dut.settled != m_settled) diff = {diff, $sformatf(" settled %b", dut.settled)};
            if (dut.below_run != m_below_run) diff = {diff, $sformatf(" below_run %b", dut.below_run)};
            if (int'(dut.charge_class) != m_class)
                diff = {diff, $sformatf(" class %s (model %s)", class_name(int'(dut.charge_class)), class_name(m_class))};
        end
        if (m_clocked && edge_ticks != int'(m_control_on))
            diff = {diff, $sformatf(" control clock %0d edges (model %0d)", edge_ticks, m_control_on)};
        m_clocked = 1'b0;
        if (diff != "") begin
            mismatches++;
            failures++;
            if (mismatches <= PRINT_LIMIT)
                $display("FAIL %s: at %0.1f ns against the model, dec %b:%s", case_name, $realtime, dec, diff);
        end
    endtask

    // TRACK walk, [0] whole LSB and [1] half LSB
    int  walk_edges[2] = '{0, 0};
    int  walk_reversals[2] = '{0, 0};
    int  walk_longest[2] = '{0, 0};
    int  walk_low[2] = '{0, 0};
    int  walk_high[2] = '{0, 0};
    int  walk_run = 0;
    bit  walk_dec = 1'b0;
    bit  walk_on = 1'b0;

    // code-set steps by accumulator, [0] down and [1] up
    localparam int SHARE_BINS = 4;
    localparam int SHARE_LOW[SHARE_BINS] = '{6, 32, 100, 170};
    localparam int SHARE_HIGH[SHARE_BINS] = '{10, 48, 140, 230};
    int  coarse_edges[2] = '{0, 0};
    int  coarse_binned[SHARE_BINS][2];

    // restarts, and the clocks of the restarted search back to TRACK
    int  restarts = 0;
    int  restart_clocks = -1;
    int  restarts_completed = 0;

    // bleed armed by "far above" once settled, and released by a "below"
    int  bleed_armed_far = 0;
    int  bleed_released = 0;
    bit  bleed_from_far = 1'b0;

    task automatic check_fine();
        bit  half_walk;
        int  from, to, expect_acc, expect_half, expect_code;
        half_walk = pre_class == STRONG;
        from = 2 * pre_acc + (half_walk ? pre_half : 0);
        to = half_walk ? clamp(from + (dec ? 1 : -1), 0, 511) : clamp(from + (dec ? 2 : -2), 0, 510);
        expect_acc = to >> 1;
        expect_half = to & 1;
        expect_code = clamp(expect_acc + (dec ? P : -P), 0, 255);
        if (int'(dut.state) != TRACK || int'(dut.acc) != expect_acc || int'(dut.half) != expect_half
            || int'(sw) != expect_code)
            fail($sformatf("TRACK walk from acc %0d.%0d with dec %b gave state %0d, acc %0d.%0d and code %0d, expected %0d.%0d and %0d",
                           pre_acc, 5 * pre_half, dec, dut.state, dut.acc, 5 * dut.half, sw,
                           expect_acc, 5 * expect_half, expect_code));

        walk_edges[half_walk]++;
        if (from == to) begin
            if (dec) walk_high[half_walk]++;
            else     walk_low[half_walk]++;
        end
        if (walk_on && dec == walk_dec)
            walk_run++;
        else begin
            if (walk_on) walk_reversals[half_walk]++;
            walk_run = 1;
        end
        if (walk_run > walk_longest[half_walk]) walk_longest[half_walk] = walk_run;
        walk_dec = dec;
        walk_on = 1'b1;
    endtask

    // The accumulator moves by its share toward the reference, and the code
    // leads it by twice that share plus P, above the window without the floor.
    // A step up after a step up keeps the share of the run's first.
    task automatic check_coarse();
        bit    up = pre_window[1];
        string direction = up ? "up" : "down";
        int    share, expect_acc, expect_code;
        share = coarse_share(pre_acc, up, pre_below_run, pre_run_share);
        expect_acc = clamp(pre_acc + (up ? share : -share), 0, 255);
        expect_code = clamp(expect_acc + (up ? 2 * share + P : -(2 * (pre_acc >> SHIFT_ABOVE) + P)), 0, 255);
        if (int'(dut.state) != TRACK || int'(dut.acc) != expect_acc || int'(dut.half) != 0
            || int'(sw) != expect_code)
            fail($sformatf("code-set step %s from acc %0d gave state %0d, acc %0d.%0d and code %0d, expected a move of %0d to %0d and code %0d",
                           direction, pre_acc, dut.state, dut.acc, 5 * dut.half, sw,
                           share, expect_acc, expect_code));
        coarse_edges[up]++;
        for (int k = 0; k < SHARE_BINS; k++)
            if (pre_acc >= SHARE_LOW[k] && pre_acc <= SHARE_HIGH[k]) coarse_binned[k][up]++;
    endtask

    task automatic check_restart();
        int expect_acc = clamp(pre_acc + BOOST_STEP, 0, 255);
        int expect_code = clamp(expect_acc + BOOST_KICK, 0, 255);
        if (int'(dut.state) != SEARCH || int'(dut.acc) != expect_acc || int'(sw) != expect_code
            || int'(dut.step) != BOOST_STEP || !ready)
            fail($sformatf("restart from acc %0d gave state %0d, acc %0d, code %0d, step %0d and READY %b, expected SEARCH, %0d, %0d, %0d and READY high",
                           pre_acc, dut.state, dut.acc, sw, dut.step, ready, expect_acc, expect_code, BOOST_STEP));
        restarts++;
        restart_clocks = 0;
    endtask

    // The restarted search halves its step at every clock, so it takes five
    // clocks from a step of 48 back to TRACK.
    task automatic check_restarted_search();
        int expect_step = pre_step > 1 ? pre_step >> 1 : pre_step;
        restart_clocks++;
        if (int'(dut.step) != expect_step || !ready)
            fail($sformatf("restarted search from step %0d gave step %0d and READY %b", pre_step, dut.step, ready));
        if (int'(dut.state) == TRACK) begin
            if (restart_clocks != 5)
                fail($sformatf("restarted search took %0d clocks back to TRACK, expected 5", restart_clocks));
            restarts_completed++;
            restart_clocks = -1;
        end
    endtask

    task automatic check_track();
        bit restart, coarse;
        if (!en || pre_forced || !(pre_state == TRACK || (pre_state == SEARCH && pre_boosting))) begin
            walk_on = 1'b0;
            restart_clocks = -1;
            return;
        end
        if (pre_state == SEARCH) begin
            if (restart_clocks >= 0) check_restarted_search();
            return;
        end
        restart = pre_settled && pre_window[0];
        coarse = pre_settled && !pre_window[0] && (pre_window[2] || pre_window[1]);
        if (restart) check_restart();
        else if (coarse) check_coarse();
        else begin
            check_fine();
            return;
        end
        walk_on = 1'b0;
    endtask

    task automatic check_bleed();
        if (!en || pre_forced) return;
        if (bleed && !pre_bleed) begin
            bleed_from_far = pre_settled && pre_window[2];
            if (bleed_from_far) bleed_armed_far++;
            if (sw != 0 || !(pre_window[2] || !pre_settled))
                fail($sformatf("bleed armed with code %0d, far above %b and settled %b",
                               sw, pre_window[2], pre_settled));
        end
        if (bleed && dec)
            fail("bleed high after a \"below\"");
        if (pre_bleed && !bleed && (pre_state == TRACK || pre_state == SEARCH)) begin
            if (!dec && (int'(dut.state) == TRACK || int'(dut.state) == SEARCH))
                fail("bleed released without a \"below\"");
            if (bleed_from_far && dec) bleed_released++;
            bleed_from_far = 1'b0;
        end
    endtask

    // wake-up record, from the controller itself
    int  charge_edges = 0;
    int  exit_class = -1;
    int  exit_code = -1;
    int  entry_code = -1;
    real entry_ns = -1.0;
    real charge_vout = -1.0;
    bit  class_seen[4] = '{0, 0, 0, 0};
    int  timeouts_seen = 0;

    task automatic record_wake();
        if (!en) return;
        if (pre_state == CHARGE) charge_edges++;
        if (pre_state != CHARGE && int'(dut.state) == CHARGE) charge_vout = vout;
        if (pre_state == CHARGE && int'(dut.state) == SEARCH) begin
            exit_class = int'(dut.charge_class);
            exit_code = int'(sw);
        end
        if (int'(dut.state) == TRACK && entry_code < 0) begin
            entry_code = int'(sw);
            entry_ns = $realtime - t_ref;
        end
        if ($realtime - t_ref >= window_from && $realtime - t_ref < window_to) begin
            if (int'(sw) < window_cmin) window_cmin = int'(sw);
            if (int'(sw) > window_cmax) window_cmax = int'(sw);
            window_csum += int'(sw);
            window_count++;
        end
    endtask

    // window record of a case: flagged edges, [2] far above, [1] far below
    // and [0] deep below, those in the judged window, and the clocks on which
    // READY differed from the window's rules being armed
    int  flags_seen[3] = '{0, 0, 0};
    int  flags_judged = 0;
    int  ready_wrong = 0;

    // "above" decisions at code 0 in a settled TRACK, and how many of those
    // inside the window had the control clock stopped
    int  rest_edges = 0;
    int  rest_inside = 0;
    int  rest_gated = 0;
    int  rest_bleed = 0;

    task automatic reset_window_record();
        flags_seen = '{0, 0, 0};
        flags_judged = 0;
        ready_wrong = 0;
        rest_edges = 0;
        rest_inside = 0;
        rest_gated = 0;
        rest_bleed = 0;
    endtask

    task automatic record_window();
        if (!en || pre_forced) return;
        foreach (pre_window[k]) if (pre_window[k]) flags_seen[k]++;
        if (pre_window != '0 && $realtime - t_ref >= window_from && $realtime - t_ref < window_to)
            flags_judged++;
        if (ready != dut.settled) ready_wrong++;
        if (pre_state == TRACK && pre_settled && pre_code == 0 && !dec) begin
            rest_edges++;
            if (bleed) rest_bleed++;
            if (pre_window == '0 && !pre_bleed) begin
                rest_inside++;
                if (edge_ticks == 0) rest_gated++;
            end
        end
    endtask

    // The window register changes only on the rising edge, so it is read here.
    always @(negedge clk) begin
        pre_window = dut.window;
        #1;
        edge_ticks = control_ticks;
        control_ticks = 0;
        compare_model();
        check_track();
        check_bleed();
        record_wake();
        record_window();
    end

    // listed misses


    task automatic read_listed();
        string path, line;
        int fd;
        if (!$value$plusargs("listed_misses=%s", path)) begin
            fail("no +listed_misses=FILE given");
            return;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            fail($sformatf("cannot read the listed misses %s", path));
            return;
        end
        while ($fgets(line, fd) != 0) begin
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"
                                      || line[line.len() - 1] == " "))
                line = line.substr(0, line.len() - 2);
            if (line.len() > 0 && line[0] != "#") listed[line] = 1'b1;
        end
        $fclose(fd);
    endtask

    // case steps

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
        #2;
    endtask

    function automatic bit outputs_off();
        return sw == 0 && pd && !latch_en && !ready && !bleed && !boost;
    endfunction

    task automatic check_off(input string where);
        check(outputs_off() && int'(dut.state) == OFF,
              $sformatf("%s: sw=%0d pd=%b latch_en=%b ready=%b bleed=%b boost=%b state %0d",
                        where, sw, pd, latch_en, ready, bleed, boost, dut.state));
    endtask

    task automatic close_case();
        if (mismatches > PRINT_LIMIT)
            $display("FAIL %s: %0d more edges against the model", case_name, mismatches - PRINT_LIMIT);
        mismatches = 0;
    endtask

    // start the metrics of a new reference time
    task automatic restart_metrics(input real from_ns, input real to_ns);
        t_ref = $realtime;
        t_wake = -1.0;
        band_since = -1.0;
        window_from = from_ns;
        window_to = to_ns;
        window_vmin = 1e9;
        window_vmax = -1e9;
        window_cmin = 1 << 30;
        window_cmax = -1;
        window_csum = 0;
        window_count = 0;
        charge_edges = 0;
        exit_class = -1;
        exit_code = -1;
        entry_code = -1;
        entry_ns = -1.0;
        charge_vout = -1.0;
    endtask

    // EN low for four running clocks, then EN high just after a rising edge
    task automatic begin_case(input string name, input int plant_id, input real load,
                              input bit load_is_resistor, input real v_start, input bit test_at_start);
        close_case();
        case_name = name;
        case_ran[name] = 1'b1;
        en = 1'b0;
        test = test_at_start;
        clocks(4);
        check_off("EN low before the case");

        plant = plant_id;
        resistive = load_is_resistor;
        if (load_is_resistor) load_ohms = VREF / (load * FLAT_UNIT_AMPS);
        else                  load_amps = load;
        vout = v_start;
        foreach (history[k]) history[k] = v_start;
        @(posedge clk);
        #1 en = 1'b1;
        restart_metrics(1e9, 1e9);
    endtask

    function automatic real target_code(input real load, input bit load_is_resistor);
        if (load_is_resistor) return load;
        return load / unit_current(plant, VREF);
    endfunction

    // the code and VOUT over the window, against a limit cycle round the target
    task automatic judge_window(input string what, input real target);
        real mean;
        if (window_count == 0) begin
            fail($sformatf("%s: no clock in the window", what));
            return;
        end
        mean = real'(window_csum) / real'(window_count);
        $display("  %s: code %0d to %0d (mean %.1f, target %.1f), vout %.3f to %.3f V",
                 what, window_cmin, window_cmax, mean, target, window_vmin, window_vmax);
        check(real'(window_cmin) <= target && real'(window_cmax) >= target
              && real'(window_cmin) >= target - CYCLE_CODES && real'(window_cmax) <= target + CYCLE_CODES,
              $sformatf("%s: code %0d to %0d is no cycle within %0d codes round %.1f",
                        what, window_cmin, window_cmax, CYCLE_CODES, target));
        check(window_vmin >= VREF - OUTPUT_BAND && window_vmax <= VREF + OUTPUT_BAND,
              $sformatf("%s: vout %.3f to %.3f V leaves 0.9 V +/- %0.0f mV",
                        what, window_vmin, window_vmax, OUTPUT_BAND * 1e3));
    endtask

    // Wake-up from EN: the class, the time-out, the first cut's TRACK entry and the regulation.
    // From 0 V the wake-up must hold the band within 2 us and then cycle round the target;
    // from a charged output only the cycle after 200 clocks is judged.
    task automatic wake(input string name, input int plant_id, input real load,
                        input bit load_is_resistor, input real v_start, input int mode);
        real   target, from_ns;
        bit    timed_out, beyond;
        string load_text, class_text, track_text, wake_text;

        begin_case(name, plant_id, load, load_is_resistor, v_start, 1'b0);
        target = target_code(load, load_is_resistor);
        from_ns = mode == FROM_CHARGED ? 200 * CLOCK_NS : WAKE_NS;
        restart_metrics(from_ns, from_ns + WINDOW_NS);
        while ($realtime - t_ref < from_ns + WINDOW_NS) clocks(1);

        timed_out = exit_class == SLOW && charge_edges == CHARGE_CLOCKS && exit_code > CHARGE_CODE;
        if (exit_class >= 0) class_seen[exit_class] = 1'b1;
        if (timed_out) timeouts_seen++;
        if (load_is_resistor) load_text = $sformatf("code %0.0f", load);
        else                  load_text = $sformatf("%.2f mA", load * 1e3);
        if (exit_class < 0)   class_text = "none";
        else                  class_text = class_name(exit_class);
        if (timed_out)        class_text = {class_text, " by the time-out"};
        if (entry_code < 0)   track_text = "never";
        else                  track_text = $sformatf("at %0.0f clocks with code %0d (target %.1f)",
                                                     entry_ns / CLOCK_NS, entry_code, target);
        if (t_wake < 0.0)     wake_text = "none";
        else                  wake_text = $sformatf("%.2f us", t_wake * 1e-3);
        $display("%s: %s plant, load %s, from %.2f V (%.2f V at CHARGE): class %s after %0d clocks in CHARGE, TRACK %s, t_wake %s",
                 name, plant_name[plant_id], load_text, v_start, charge_vout, class_text, charge_edges,
                 track_text, wake_text);

        check(exit_class >= 0, "CHARGE never ended");
        beyond = target > real'(CHARGE_CODE) && charge_vout < VREF;
        check(timed_out == beyond,
              $sformatf("load of %.1f codes against the charge code %0d, but %s",
                        target, CHARGE_CODE, timed_out ? "CHARGE timed out" : "no time-out"));
        if (mode == OVERLOADED) return;

        check(entry_code >= 0, "no TRACK");
        if (entry_code >= 0 && (real'(entry_code) < target - ENTRY_CODES || real'(entry_code) > target + ENTRY_CODES)) begin
            case_missed[name] = 1'b1;
            if (listed.exists(name)) begin
                listed_misses++;
                $display("MISS %s: code %0d at TRACK entry, target %.1f (listed)", name, entry_code, target);
            end else
                fail($sformatf("code %0d at TRACK entry, target %.1f, and the case is not listed", entry_code, target));
        end

        listed_key = {name, ":regulation"};
        case_ran[listed_key] = 1'b1;
        if (mode == FROM_ZERO)
            check(t_wake >= 0.0 && t_wake <= WAKE_NS,
                  t_wake < 0.0 ? "VOUT never held the 20 mV band for 500 ns"
                               : $sformatf("t_wake %.2f us is over 2 us", t_wake * 1e-3));
        judge_window(mode == FROM_CHARGED ? "after 200 clocks" : "clocks 40 to 80", target);
        listed_key = "";
    endtask

    // a new load in TRACK, judged as a cycle round its target after the given clocks
    task automatic step_load(input real load, input int settle, input bit judge);
        load_amps = load;
        restart_metrics(settle * CLOCK_NS, settle * CLOCK_NS + WINDOW_NS);
        while ($realtime - t_ref < settle * CLOCK_NS + WINDOW_NS) clocks(1);
        if (judge) begin
            // a listed step is named by its case and load
            listed_key = $sformatf("%s:step_%.2fma", case_name, load * 1e3);
            case_ran[listed_key] = 1'b1;
            judge_window($sformatf("%.2f mA, after %0d clocks", load * 1e3, settle), target_code(load, 1'b0));
            listed_key = "";
        end else
            $display("  %.2f mA for %0d clocks: code %0d to %0d at the end", load * 1e3, settle + 40,
                     window_cmin, window_cmax);
    endtask

    task automatic wait_state(input int state, input int limit, output bit reached);
        int count = 0;
        while (int'(dut.state) != state && count < limit) begin
            clocks(1);
            count++;
        end
        reached = int'(dut.state) == state;
        if (!reached) fail($sformatf("state %0d not reached within %0d clocks", state, limit));
    endtask

    // EN falling in one state, at a given phase of CLK
    task automatic en_fall(input string name, input int state, input bit clock_high);
        bit reached = 1'b1;
        begin_case(name, TYPICAL, 1e-3, 1'b0, 0.0, 1'b0);
        case (state)
            // Both synchroniser stages hold EN, one edge before CHARGE.
            OFF: begin
                repeat (3) @(negedge clk);
                #2 check(int'(dut.state) == OFF && outputs_off() && dut.en_sync == 2'b11,
                         $sformatf("not OFF with the synchroniser full: state %0d, en_sync %b",
                                   dut.state, dut.en_sync));
            end
            TRACK: begin
                wait_state(TRACK, 80, reached);
                clocks(20);
                check(dut.settled == 1'b1, "not settled after 20 clocks in TRACK");
            end
            FORCED: begin
                wait_state(TRACK, 80, reached);
                code_in = 8'd40;
                @(posedge clk);
                #1 test = 1'b1;
                wait_state(FORCED, 4, reached);
            end
            default: wait_state(state, 80, reached);
        endcase

        if (clock_high) @(posedge clk);
        else            @(negedge clk);
        #12 en = 1'b0;
        #1 check_off($sformatf("1 ns after EN fell in state %0d", state));
        repeat (4) begin
            @(negedge clk);
            #2 check_off($sformatf("with EN low after state %0d", state));
        end
        test = 1'b0;
        code_in = '0;

        // the next wake-up starts from a cleared synchroniser
        @(posedge clk);
        #1 en = 1'b1;
        restart_metrics(1e9, 1e9);
        wait_state(TRACK, 80, reached);
        $display("%s: EN fell in state %0d with CLK %s, TRACK again after %0.0f clocks",
                 name, state, clock_high ? "high" : "low ", ($realtime - t_ref) / CLOCK_NS);
    endtask

    // FORCED from settled TRACK or from EN: CODE drives the array, DOUT shows the latch,
    // and TEST low restarts at CHARGE
    task automatic forced(input string name, input bit at_enable);
        bit reached;
        int edges = 0;
        int dout_seen[2] = '{0, 0};
        int dout_wrong = 0;
        real target;

        code_in = 8'd37;
        begin_case(name, TYPICAL, 1e-3, 1'b0, 0.0, at_enable);
        target = target_code(1e-3, 1'b0);
        if (!at_enable) begin
            wait_state(TRACK, 80, reached);
            clocks(20);
            check(dut.settled == 1'b1, "not settled after 20 clocks in TRACK");
            @(posedge clk);
            #1 test = 1'b1;
        end
        while (int'(dut.state) != FORCED && edges < 6) begin
            clocks(1);
            edges++;
            check(int'(dut.state) != CHARGE || !at_enable, "CHARGE with TEST high at EN");
        end
        check(int'(dut.state) == FORCED, $sformatf("no FORCED within %0d clocks of TEST", edges));
        check(!ready, "READY high in FORCED");

        // walking codes, one per clock
        for (int k = 0; k < 8; k++) begin
            @(posedge clk);
            #1 code_in = 8'(1 << k) ^ 8'h5a;
            @(negedge clk);
            #2 check(sw == code_in && latch_en && !pd && !ready && !bleed && !boost,
                     $sformatf("FORCED: sw=%0d code_in=%0d latch_en=%b pd=%b ready=%b bleed=%b boost=%b",
                               sw, code_in, latch_en, pd, ready, bleed, boost));
        end

        // codes above and below the load, DOUT against the comparator
        for (int k = 0; k < 4; k++) begin
            @(posedge clk);
            #1 code_in = k % 2 == 0 ? 8'd60 : 8'd5;
            repeat (20) begin
                @(posedge clk);
                #2;
                dout_seen[dout]++;
                if (dout != latch_sample) dout_wrong++;
            end
        end
        check(dout_seen[0] > 0 && dout_seen[1] > 0 && dout_wrong == 0,
              $sformatf("DOUT in FORCED: %0d low, %0d high, %0d against the comparator",
                        dout_seen[0], dout_seen[1], dout_wrong));

        @(posedge clk);
        #1 test = 1'b0;
        edges = 0;
        while (int'(dut.state) == FORCED && edges < 6) begin
            clocks(1);
            edges++;
        end
        check(int'(dut.state) == CHARGE && sw == 8'(CHARGE_CODE) && !ready,
              $sformatf("TEST low: state %0d, sw=%0d, ready=%b, expected CHARGE", dut.state, sw, ready));
        $display("%s: FORCED, DOUT low %0d and high %0d clocks, CHARGE %0d clocks after TEST fell",
                 name, dout_seen[0], dout_seen[1], edges);

        restart_metrics(200 * CLOCK_NS, 200 * CLOCK_NS + WINDOW_NS);
        charge_edges = 0;
        while ($realtime - t_ref < 200 * CLOCK_NS + WINDOW_NS) clocks(1);
        $display("  restart: class %s after %0d clocks in CHARGE, TRACK at %0.0f clocks",
                 exit_class < 0 ? "none" : class_name(exit_class), charge_edges, entry_ns / CLOCK_NS);
        check(entry_code >= 0, "no TRACK after FORCED");
        judge_window("after 200 clocks", target);
    endtask

    function automatic real load_of_code(input int plant_id, input real code);
        return code * unit_current(plant_id, VREF);
    endfunction

    // a wake-up from 0 V, 200 clocks past its first TRACK
    task automatic settle(input string name, input int plant_id, input real load);
        bit reached;
        begin_case(name, plant_id, load, 1'b0, 0.0, 1'b0);
        wait_state(TRACK, 80, reached);
        clocks(200);
        check(int'(dut.state) == TRACK && dut.settled,
              $sformatf("no settled TRACK 200 clocks after the first: state %0d, settled %b", dut.state, dut.settled));
        reset_window_record();
    endtask

    // One leg of window_step: the load steps to the given value, VOUT must
    // cross the inner edge on that side, and the code-set steps must bring it
    // inside again, with no flag while it is judged.
    task automatic window_leg(input string name, input real load, input bit up, output int clocks, output int steps);
        int from = coarse_edges[up];
        reset_window_record();
        step_load(load, 80, 1'b1);
        steps = coarse_edges[up] - from;
        clocks = flags_seen[up ? 1 : 2];
        listed_key = {name, up ? ":step_up" : ":step_back"};
        case_ran[listed_key] = 1'b1;
        check(clocks > 0 && steps > 0,
              $sformatf("the %s to %.2f mA gave %0d clocks far %s and %0d code-set steps %s",
                        up ? "step" : "step back", load * 1e3, clocks, up ? "below" : "above", steps,
                        up ? "up" : "down"));
        listed_key = "";
        if (up) check(flags_seen[0] == 0, $sformatf("the step to %.2f mA reached the deep edge", load * 1e3));
        check(flags_judged == 0, $sformatf("%0d flagged clocks while judged after the step %s",
                                           flags_judged, up ? "up" : "down"));
    endtask

    // A load step that takes VOUT past an inner edge and back.
    task automatic window_step(input string name, input int plant_id, input real low, input real high);
        int up_steps, down_steps, above_clocks, below_clocks;

        settle(name, plant_id, low);
        $display("%s: %s plant, %.2f mA, a step to %.2f mA and back", name, plant_name[plant_id], low * 1e3, high * 1e3);
        window_leg(name, high, 1'b1, below_clocks, up_steps);
        window_leg(name, low, 1'b0, above_clocks, down_steps);
        $display("  %0d clocks far below with %0d code-set steps up, %0d clocks far above with %0d steps down",
                 below_clocks, up_steps, above_clocks, down_steps);
    endtask

    // code-set steps across the code range, each checked edge by edge
    task automatic code_set(input string name);
        int binned[SHARE_BINS];
        int restarts_from;
        string counts = "";

        settle(name, TYPICAL, load_of_code(TYPICAL, 40));
        $display("%s: typ plant, loads of codes 40, 200, 40 and 8", name);
        restarts_from = restarts;
        foreach (binned[k]) binned[k] = coarse_binned[k][0] + coarse_binned[k][1];
        step_load(load_of_code(TYPICAL, 200), 200, 1'b1);
        step_load(load_of_code(TYPICAL, 40), 200, 1'b1);
        step_load(load_of_code(TYPICAL, 8), 200, 1'b1);
        foreach (binned[k]) begin
            binned[k] = coarse_binned[k][0] + coarse_binned[k][1] - binned[k];
            counts = {counts, $sformatf(", %0d from acc %0d to %0d", binned[k], SHARE_LOW[k], SHARE_HIGH[k])};
            check(binned[k] > 0, $sformatf("no code-set step from acc %0d to %0d", SHARE_LOW[k], SHARE_HIGH[k]));
        end
        $display("  restarts %0d, code-set steps%s", restarts - restarts_from, counts);
    endtask

    // Below the deep edge the search restarts upward, and READY and settled hold.
    task automatic deep_restart(input string name, input int plant_id, input real low, input real high);
        int restarts_from, completed_from;

        settle(name, plant_id, low);
        $display("%s: %s plant, a step from %.2f to %.2f mA", name, plant_name[plant_id], low * 1e3, high * 1e3);
        restarts_from = restarts;
        completed_from = restarts_completed;
        step_load(high, 100, 1'b1);
        check(restarts > restarts_from && restarts_completed - completed_from == restarts - restarts_from,
              $sformatf("%0d restarts, %0d of them back in TRACK", restarts - restarts_from,
                        restarts_completed - completed_from));
        check(ready_wrong == 0, $sformatf("READY apart from the armed window on %0d clocks", ready_wrong));
        check(dut.settled, "settled cleared by the restart");
        $display("  %0d clocks deep below, restarts %0d, READY apart from the armed window on %0d clocks",
                 flags_seen[0], restarts - restarts_from, ready_wrong);
    endtask

    // A load that steps up at the clock READY rises: the window's rules must
    // be armed at that clock and READY must hold from then on.
    task automatic ready_step(input string name, input int plant_id, input real low, input real high);
        int limit = 200;
        bit armed;

        begin_case(name, plant_id, low, 1'b0, 0.0, 1'b0);
        while (!ready && limit > 0) begin
            clocks(1);
            limit--;
        end
        check(ready, "READY never rose");
        armed = dut.settled;
        check(armed, "READY high with the window's rules disarmed");
        reset_window_record();
        $display("%s: %s plant, %.2f mA, READY after %0.0f clocks, a step to %.2f mA at once", name,
                 plant_name[plant_id], low * 1e3, ($realtime - t_ref) / CLOCK_NS, high * 1e3);
        step_load(high, 80, 1'b1);
        check(ready_wrong == 0, $sformatf("READY apart from the armed window on %0d clocks", ready_wrong));
        $display("  %0d clocks far below, %0d deep below after the step", flags_seen[1], flags_seen[0]);
    endtask

    // From code 0 a load of code 200 at the weakest plant: the clocks until
    // the code first reaches 200, through restarted searches.
    task automatic deep_from_zero(input string name, input int plant_id);
        int count = 0;

        settle(name, plant_id, 0.0);
        load_amps = load_of_code(plant_id, 200);
        while (int'(sw) < 200 && count < 200) begin
            clocks(1);
            count++;
        end
        $display("%s: %s plant, no load, a step to code 200 (%.2f mA): the code reached 200 after %0d clocks",
                 name, plant_name[plant_id], load_amps * 1e3, count);
        check(int'(sw) >= 200, "the code never reached 200 within 200 clocks");
        check(ready_wrong == 0, $sformatf("READY apart from the armed window on %0d clocks", ready_wrong));
        step_load(load_amps, 200, 1'b1);
    endtask

    // "Far above" at code 0 arms the bleed, and the first "below" releases it.
    task automatic bleed_release(input string name, input int plant_id, input real load);
        int armed_from, released_from;

        settle(name, plant_id, load);
        $display("%s: %s plant, %.2f mA removed", name, plant_name[plant_id], load * 1e3);
        armed_from = bleed_armed_far;
        released_from = bleed_released;
        step_load(0.0, 200, 1'b1);
        check(bleed_armed_far > armed_from && bleed_released > released_from,
              $sformatf("load removed: bleed armed %0d times by far above, released %0d times by a below",
                        bleed_armed_far - armed_from, bleed_released - released_from));
        $display("  %0d clocks far above, bleed armed %0d and released %0d times",
                 flags_seen[2], bleed_armed_far - armed_from, bleed_released - released_from);
    endtask

    // With no load VOUT rests above the reference at code 0. Inside the window
    // that must stop the control clock and never start the bleed.
    task automatic rest_at_zero(input string name, input int plant_id, input real load);
        int edges = 0;

        settle(name, plant_id, load);
        $display("%s: %s plant, %.2f mA removed", name, plant_name[plant_id], load * 1e3);
        load_amps = 0.0;
        while (rest_edges < 1000 && edges < 5000) begin
            clocks(1);
            edges++;
        end
        check(rest_edges >= 1000, $sformatf("%0d \"above\" decisions at code 0 in %0d clocks", rest_edges, edges));
        check(rest_inside > 0 && rest_gated == rest_inside,
              $sformatf("control clock stopped on %0d of %0d clocks at code 0 inside the window", rest_gated, rest_inside));
        check(rest_bleed == 0 || flags_seen[2] > 0,
              $sformatf("bleed on %0d clocks at code 0 with no clock far above", rest_bleed));
        $display("  %0d \"above\" at code 0 in %0d clocks, %0d inside the window, control clock stopped on %0d, bleed on %0d, %0d clocks far above",
                 rest_edges, edges, rest_inside, rest_gated, rest_bleed, flags_seen[2]);
    endtask

    // An illegal state code, forced in a settled TRACK with the control clock
    // stopped, must give OFF with code 0 at the next falling edge.
    task automatic illegal_state(input string name, input int code);
        bit reached;
        int edges = 0;

        settle(name, TYPICAL, 1e-3);
        $display("%s: typ plant, 1.00 mA, state code %0d forced in TRACK", name, code);
        while (edge_ticks != 0 && edges < 40) begin
            clocks(1);
            edges++;
        end
        check(edge_ticks == 0, "the control clock never stopped in a settled TRACK");

        // Writing the bits gets past the type check of the state enum.
        @(posedge clk);
        #1 dut.state[2:0] = 3'(code);
        m_state = code;
        pre_state = code;
        @(negedge clk);
        #2 check(int'(dut.state) == OFF && sw == 0 && pd && !latch_en && !ready && !bleed && !boost,
                 $sformatf("state code %0d gave state %0d, sw=%0d pd=%b latch_en=%b ready=%b bleed=%b boost=%b",
                           code, dut.state, sw, pd, latch_en, ready, bleed, boost));
        restart_metrics(1e9, 1e9);
        wait_state(TRACK, 80, reached);
        $display("  OFF at the next edge, TRACK again after %0.0f clocks", ($realtime - t_ref) / CLOCK_NS);
    endtask

    // cases

    initial begin
        automatic real first_cut_starts[3] = '{0.0, 0.6, 1.2};
        automatic int first_cut_targets[5] = '{3, 31, 56, 123, 250};
        automatic real loads[4] = '{0.2e-3, 1e-3, 2e-3, 4e-3};
        automatic string load_names[4] = '{"0p2ma", "1ma", "2ma", "4ma"};
        automatic int plants[3] = '{SLOW_HOT, TYPICAL, FAST_COLD};
        string name;

        read_listed();

        // wake-up from 0 V at light, middle and heavy loads, and load steps in TRACK
        foreach (plants[p])
            foreach (loads[l]) begin
                name = {plant_name[plants[p]], "_", load_names[l]};
                wake(name, plants[p], loads[l], 1'b0, 0.0, FROM_ZERO);

                // runs and reversals of the whole-LSB walk
                if (name == "typ_1ma") begin
                    step_load(2e-3, 80, 1'b1);
                    step_load(1e-3, 80, 1'b1);
                end

                // The walk pinned at the top needs VOUT inside the window, so
                // these loads are just beyond the full array at VREF. A
                // collapsed output restarts the search instead.

                // the whole-LSB walk pinned at 255, then at 0
                if (name == "typ_2ma") begin
                    step_load(10.3e-3, 300, 1'b0);
                    step_load(0.2e-3, 600, 1'b1);
                end

                // the half-LSB walk pinned at 511, then at 0
                if (name == "fast_cold_0p2ma") begin
                    step_load(20.4e-3, 700, 1'b0);
                    step_load(0.2e-3, 1200, 1'b1);
                end
            end

        // the first cut's cases, resistor loads on a flat LSB
        foreach (first_cut_starts[s])
            foreach (first_cut_targets[t])
                wake($sformatf("flat_%0dmv_code%0d", int'(first_cut_starts[s] * 1e3), first_cut_targets[t]),
                     FLAT, real'(first_cut_targets[t]), 1'b1, first_cut_starts[s],
                     first_cut_starts[s] > 0.0 ? FROM_CHARGED : FROM_ZERO);

        // beyond the array from EN: time-out, then SEARCH pinned at 255
        wake("slow_hot_6ma", SLOW_HOT, 6e-3, 1'b0, 0.0, OVERLOADED);
        step_load(2e-3, 300, 1'b1);

        // the window: in and out past an inner edge at three plants
        window_step("typ_window_1ma", TYPICAL, 1e-3, 1.5e-3);
        window_step("slow_hot_window_1ma", SLOW_HOT, 1e-3, 2e-3);
        window_step("fast_cold_window_1ma", FAST_COLD, 1e-3, 1.5e-3);

        // code-set steps, the deep restart, the bleed and the rest at code 0
        code_set("typ_code_set");
        deep_restart("typ_deep_0p2ma_4ma", TYPICAL, 0.2e-3, 4e-3);
        deep_restart("slow_hot_deep_0p2ma_4ma", SLOW_HOT, 0.2e-3, 4e-3);
        ready_step("typ_ready_0p2ma_3ma", TYPICAL, 0.2e-3, 3e-3);
        ready_step("slow_hot_ready_0p2ma_3ma", SLOW_HOT, 0.2e-3, 3e-3);
        ready_step("fast_cold_ready_0p2ma_3ma", FAST_COLD, 0.2e-3, 3e-3);
        deep_from_zero("slow_hot_deep_from_code0", SLOW_HOT);
        bleed_release("typ_release_1ma", TYPICAL, 1e-3);
        bleed_release("fast_cold_release_1ma", FAST_COLD, 1e-3);
        rest_at_zero("typ_rest_at_code0", TYPICAL, 0.2e-3);

        // every illegal state code
        for (int code = FORCED + 1; code < 8; code++)
            illegal_state($sformatf("illegal_state_%0d", code), code);

        // EN falling in every state
        en_fall("en_fall_off", OFF, 1'b1);
        en_fall("en_fall_charge", CHARGE, 1'b0);
        en_fall("en_fall_search", SEARCH, 1'b1);
        en_fall("en_fall_track", TRACK, 1'b0);
        en_fall("en_fall_forced", FORCED, 1'b1);

        // TEST entry and exit
        forced("forced_from_track", 1'b0);
        forced("forced_at_enable", 1'b1);

        close_case();
        case_name = "coverage";
        foreach (class_seen[c])
            check(class_seen[c], $sformatf("no wake-up took the %s class", class_name(c)));
        check(timeouts_seen > 0, "no CHARGE time-out");
        check(search_saturated[0] > 0 && search_saturated[1] > 0,
              $sformatf("SEARCH saturated %0d edges at 0 and %0d at 255", search_saturated[0], search_saturated[1]));
        foreach (walk_edges[w]) begin
            $display("TRACK %s walk: %0d edges, %0d reversals, longest run %0d, %0d edges held at the bottom and %0d at the top",
                     w == 1 ? "half-LSB" : "whole-LSB", walk_edges[w], walk_reversals[w], walk_longest[w],
                     walk_low[w], walk_high[w]);
            check(walk_reversals[w] > 0 && walk_longest[w] >= 8 && walk_low[w] > 0 && walk_high[w] > 0,
                  $sformatf("the %s walk lacks reversals, runs of 8 or saturation at either end",
                            w == 1 ? "half-LSB" : "whole-LSB"));
        end
        $display("SEARCH held at 0 for %0d edges and at 255 for %0d", search_saturated[0], search_saturated[1]);
        $display("TRACK code-set steps %0d down and %0d up, %0d restarts with %0d back in TRACK, bleed armed by far above %0d times and released %0d",
                 coarse_edges[0], coarse_edges[1], restarts, restarts_completed, bleed_armed_far, bleed_released);
        check(coarse_edges[0] > 0 && coarse_edges[1] > 0 && restarts_completed > 0
              && bleed_armed_far > 0 && bleed_released > 0,
              "no code-set step either way, no completed restart or no bleed armed and released");

        foreach (listed[name])
            if (!case_ran.exists(name))
                fail($sformatf("listed case %s is no case of the bench", name));
            else if (!case_missed.exists(name))
                fail($sformatf("listed case %s no longer misses, so it must leave the list", name));

        $display("listed_misses = %0d", listed_misses);
        $display("failures = %0d", failures);
        $finish;
    end

    // safety net in simulated time
    initial begin
        #5ms;
        $display("FAIL watchdog: the bench ran past 5 ms");
        $fatal(1, "watchdog");
    end

endmodule
