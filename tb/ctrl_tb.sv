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
    localparam int CLASS_STEP[4] = '{12, 12, 12, 8};
    localparam int CLASS_KICK[4] = '{12, 24, 16, 16};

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
    logic [7:0] sw;
    logic       pd, bleed, boost, ready, latch_en;
    logic       dout;

    ctrl dut (
        .clk(clk), .en(en), .test(test), .code_in(code_in), .dec(dec),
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
        real amps, t;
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
    bit       m_last, m_settled, m_ready, m_bleed, m_boost, m_pd, m_latch_en;
    bit [1:0] m_en_sync, m_test_sync;
    bit       gate_open = 1'b0;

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
        m_ready = 0;
        m_bleed = 0;
        m_boost = 0;
        m_pd = 1;
        m_latch_en = 0;
        m_en_sync = '0;
        m_test_sync = '0;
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
        int  walked, leave;
        bit  d = dec;
        bit  next_settled;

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
                SEARCH: begin
                    if (d != m_last && m_step > 1) next_step = m_step >> 1;
                    if ((m_acc == 0 && !d) || (m_acc == 255 && d)) search_saturated[d]++;
                    next_acc = clamp(m_acc + (d ? next_step : -next_step), 0, 255);
                    next_code = clamp(next_acc + (d ? CLASS_KICK[m_class] : -CLASS_KICK[m_class]), 0, 255);
                    if (next_step == 1) next_state = TRACK;
                end
                TRACK: begin
                    if (m_class == STRONG) begin
                        walked = clamp(2 * m_acc + m_half + (d ? 1 : -1), 0, 511);
                        next_acc = walked >> 1;
                        next_half = walked & 1;
                    end else
                        next_acc = clamp(m_acc + (d ? 1 : -1), 0, 255);
                    next_code = clamp(next_acc + (d ? P : -P), 0, 255);
                end
                default: ;
            endcase

        next_settled = next_state == TRACK && (m_settled || (m_state == TRACK && d));
        m_bleed = (next_state == SEARCH || (next_state == TRACK && !next_settled)) && next_code == 0 && !d;
        m_boost = m_bleed && next_class == STRONG;
        m_ready = next_state == TRACK;
        m_pd = next_state == OFF;
        m_latch_en = next_state != OFF;
        m_last = (next_state == SEARCH || next_state == TRACK) ? d : 1'b0;
        m_settled = next_settled;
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

    // The input gate opens for the falling edge after a rising edge with EN high.
    always @(posedge clk) gate_open = en;
    always @(negedge clk) if (en && gate_open) model_edge();

    // checks at every falling edge

    int mismatches = 0;

    // controller state before the edge, read while it is stable
    int pre_state, pre_acc, pre_half, pre_class;
    always @(posedge clk) begin
        pre_state = int'(dut.state);
        pre_acc = int'(dut.acc);
        pre_half = int'(dut.half);
        pre_class = int'(dut.charge_class);
    end

    task automatic compare_model();
        string diff = "";
        if (int'(sw) != m_code) diff = {diff, $sformatf(" sw %0d (model %0d)", sw, m_code)};
        if (pd != m_pd) diff = {diff, $sformatf(" pd %b", pd)};
        if (latch_en != m_latch_en) diff = {diff, $sformatf(" latch_en %b", latch_en)};
        if (ready != m_ready) diff = {diff, $sformatf(" ready %b", ready)};
        if (bleed != m_bleed) diff = {diff, $sformatf(" bleed %b", bleed)};
        if (boost != m_boost) diff = {diff, $sformatf(" boost %b", boost)};
        if (int'(dut.state) != m_state) diff = {diff, $sformatf(" state %0d (model %0d)", dut.state, m_state)};
        if (m_state == SEARCH || m_state == TRACK) begin
            if (int'(dut.acc) != m_acc) diff = {diff, $sformatf(" acc %0d (model %0d)", dut.acc, m_acc)};
            if (int'(dut.half) != m_half) diff = {diff, $sformatf(" half %0d (model %0d)", dut.half, m_half)};
            if (int'(dut.charge_class) != m_class)
                diff = {diff, $sformatf(" class %s (model %s)", class_name(int'(dut.charge_class)), class_name(m_class))};
        end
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

    task automatic check_walk();
        bit  half_walk;
        int  from, to, expect_acc, expect_half, expect_code;
        if (!(en && pre_state == TRACK && int'(dut.state) == TRACK)) begin
            walk_on = 1'b0;
            return;
        end
        half_walk = pre_class == STRONG;
        from = 2 * pre_acc + (half_walk ? pre_half : 0);
        to = half_walk ? clamp(from + (dec ? 1 : -1), 0, 511) : clamp(from + (dec ? 2 : -2), 0, 510);
        expect_acc = to >> 1;
        expect_half = to & 1;
        expect_code = clamp(expect_acc + (dec ? P : -P), 0, 255);
        if (int'(dut.acc) != expect_acc || int'(dut.half) != expect_half || int'(sw) != expect_code)
            fail($sformatf("TRACK walk from acc %0d.%0d with dec %b gave acc %0d.%0d and code %0d, expected %0d.%0d and %0d",
                           pre_acc, 5 * pre_half, dec, dut.acc, 5 * dut.half, sw,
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
        if (ready && entry_code < 0) begin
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

    always @(negedge clk) begin
        #1;
        compare_model();
        check_walk();
        record_wake();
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
        if (judge)
            judge_window($sformatf("%.2f mA, after %0d clocks", load * 1e3, settle), target_code(load, 1'b0));
        else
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

                // the whole-LSB walk pinned at 255, then at 0
                if (name == "typ_2ma") begin
                    step_load(25e-3, 300, 1'b0);
                    step_load(0.2e-3, 600, 1'b1);
                end

                // the half-LSB walk pinned at 511, then at 0
                if (name == "fast_cold_0p2ma") begin
                    step_load(30e-3, 700, 1'b0);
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
