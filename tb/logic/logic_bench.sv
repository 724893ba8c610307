// Logic bench on the lane model

module logic_bench;
    import lane_model_pkg::*;

    // Register addresses
    localparam logic [4:0] CONTROL       = 5'h00;
    localparam logic [4:0] STATUS        = 5'h01;
    localparam logic [4:0] ENGINE_STATUS = 5'h02;
    localparam logic [4:0] CODE0         = 5'h03;
    localparam logic [4:0] SELECT        = 5'h09;
    localparam logic [4:0] SCAN_SELECT   = 5'h0A;
    localparam logic [4:0] SCAN_CODES    = 5'h0B;
    localparam logic [4:0] SCAN_DWELL    = 5'h0C;
    localparam logic [4:0] SCAN_PROBE    = 5'h0D;
    localparam logic [4:0] SCAN_RESULT   = 5'h0E;
    localparam logic [4:0] SCAN_ERRORS   = 5'h0F;
    localparam logic [4:0] TIMEOUT_CAL   = 5'h15;
    localparam logic [4:0] ERRORS_LOW    = 5'h18;

    // Control pulses
    localparam logic [15:0] START_SEQUENCER = 16'h0008;
    localparam logic [15:0] START_SCAN      = 16'h0010;
    localparam logic [15:0] CLEAR_COUNTERS  = 16'h0020;
    localparam logic [15:0] CAPTURE         = 16'h0040;
    localparam logic [15:0] REARM           = 16'h0080;

    // Model patterns
    localparam logic [1:0] PRBS7  = 2'd0;
    localparam logic [1:0] PRBS31 = 2'd1;
    localparam logic [1:0] ZEROS  = 2'd2;
    localparam logic [1:0] LIGHT  = 2'd3;

    // A full search of 128 codes and two checks at 64 + 16 words a code
    localparam logic [15:0] SAMPLER_TIMEOUT = 16'd10400;

    // Scan settings at the scan photocurrent
    localparam real        SCAN_AMPLITUDE_UAPP = 30.0;
    localparam logic [6:0] SCAN_START          = 7'd36;
    localparam logic [6:0] SCAN_END            = 7'd92;
    localparam logic [6:0] SCAN_MIDDLE         = 7'd64;
    localparam int         SCAN_DWELL_WORDS    = 64;
    localparam real        BEYOND_VOLTS        = 0.25;

    // Bound the whole run by grid points, so a stopped word clock ends it
    localparam longint GRID_LIMIT = 64'd160_000_000;

    // Model ports
    logic            tick;
    logic            model_reset;
    logic [1:0]      reset_phase;
    logic [5:0][6:0] codes;
    logic [1:0]      sel_even;
    logic [1:0]      sel_odd;
    real             sampler_offset_v [6];
    logic [1:0]      pattern;
    real             amplitude_uapp;
    real             extinction_db;
    logic [127:0]    word;
    logic            word_clk;
    logic            clk8;
    logic            clk2;
    real             photocurrent_a;
    real             linear_v [3];
    real             sampler_input_v [3];

    // Logic ports
    logic            rst_n;
    logic            bias_ok;
    logic [4:0]      reg_address;
    logic [15:0]     reg_write_data;
    logic            reg_write_enable;
    logic [15:0]     reg_read_data;
    logic [6:0]      code [6];

    // Model parameters, as the model reads them
    string           parameter_path;
    real             scalars [SCALAR_KEYS];
    real             thresholds [DAC_CODES];

    // Results
    int              failures;
    int              cases;
    int              timeout_flagged;
    int              case_number;
    logic [2:0]      control_bits;
    logic [6:0]      trimmed [6];
    longint          grid_point;

    // Sampler A's input at its even decisions
    localparam int   EYE_DECISIONS = 127 * 64;
    logic            eye_collect;
    int              eye_decisions;
    real             eye_samples [EYE_DECISIONS];
    real             eye_level [127];
    real             input_previous;
    logic            clk8_previous;

    lane_model model (
        .tick             (tick),
        .rst              (model_reset),
        .reset_phase      (reset_phase),
        .codes            (codes),
        .sel_even         (sel_even),
        .sel_odd          (sel_odd),
        .sampler_offset_v (sampler_offset_v),
        .pattern          (pattern),
        .amplitude_uapp   (amplitude_uapp),
        .extinction_db    (extinction_db),
        .prbs_seed        (31'h7F),
        .noise_seed       (64'd1),
        .word             (word),
        .word_clk         (word_clk),
        .clk8             (clk8),
        .clk2             (clk2),
        .photocurrent_a   (photocurrent_a),
        .linear_v         (linear_v),
        .sampler_input_v  (sampler_input_v)
    );

    mazvote_logic logic_top (
        .clk              (word_clk),
        .rst_n            (rst_n),
        .word             (word),
        .bias_ok          (bias_ok),
        .reg_address      (reg_address),
        .reg_write_data   (reg_write_data),
        .reg_write_enable (reg_write_enable),
        .reg_read_data    (reg_read_data),
        .code0            (code[0]),
        .code1            (code[1]),
        .code2            (code[2]),
        .code3            (code[3]),
        .code4            (code[4]),
        .code5            (code[5]),
        .sel_even         (sel_even),
        .sel_odd          (sel_odd)
    );

    assign codes = {code[5], code[4], code[3], code[2], code[1], code[0]};

    // Step the grid, one time unit a half point
    initial begin
        tick = 1'b0;
        forever #1 tick = ~tick;
    end

    always @(posedge tick) begin
        grid_point <= grid_point + 64'd1;
        if (grid_point >= GRID_LIMIT) begin
            check("grid point limit not reached", 1'b0, $sformatf("stopped at %0d grid points", grid_point));
            finish_run();
        end
    end

    // Record sampler A's input at each even decision.
    // The master latch takes the comparison of the grid point before the
    // clock's rise, so the value read one point before the rise is the one decided.
    always @(posedge tick) begin
        input_previous <= sampler_input_v[0];
        clk8_previous  <= clk8;
        if (!eye_collect) begin
            eye_decisions <= 0;
        end else if (clk8 && !clk8_previous && eye_decisions < EYE_DECISIONS) begin
            eye_samples[eye_decisions] <= input_previous;
            eye_decisions              <= eye_decisions + 1;
        end
    end

    // Report

    task automatic check(input string name, input bit passed, input string figures);
        if (passed) begin
            $display("PASS case %0d: %s (%s)", case_number, name, figures);
        end else begin
            $display("FAIL case %0d: %s (%s)", case_number, name, figures);
            failures++;
        end
    endtask

    task automatic begin_case(input string title);
        case_number++;
        cases++;
        $display("");
        $display("case %0d: %s", case_number, title);
    endtask

    task automatic finish_run();
        $display("");
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("timeout_flagged = %0d", timeout_flagged);
        $finish;
    endtask

    // Register port, driven on the falling word clock like a host

    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge word_clk);
        reg_address      = address;
        reg_write_data   = data;
        reg_write_enable = 1'b1;
        @(negedge word_clk);
        reg_write_enable = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] data);
        @(negedge word_clk);
        reg_address      = address;
        reg_write_enable = 1'b0;
        @(negedge word_clk);
        data = reg_read_data;
    endtask

    // Write mode, input_unmodulated and data_on with any pulses
    task automatic write_control(input logic mode, input logic unmodulated, input logic data_on,
                                 input logic [15:0] pulses);
        control_bits = {data_on, unmodulated, mode};
        write_register(CONTROL, pulses | {13'd0, control_bits});
    endtask

    task automatic pulse_control(input logic [15:0] pulses);
        write_register(CONTROL, pulses | {13'd0, control_bits});
    endtask

    task automatic wait_words(input int count);
        repeat (count) @(posedge word_clk);
    endtask

    task automatic read_codes(output logic [6:0] values [6]);
        logic [15:0] data;
        for (int s = 0; s < 6; s++) begin
            read_register(CODE0 + 5'(s), data);
            values[s] = data[6:0];
        end
    endtask

    function automatic string code_list(input logic [6:0] values [6]);
        return $sformatf("%0d %0d %0d %0d %0d %0d", values[0], values[1], values[2], values[3],
                         values[4], values[5]);
    endfunction

    // Poll the status until a bit reaches a level, and return the words waited or -1
    task automatic wait_status(input logic [4:0] address, input int bit_index, input logic level,
                               input int limit_words, output int waited);
        logic [15:0] data;
        waited = -1;
        for (int words = 0; words <= limit_words; words += 2) begin
            read_register(address, data);
            if (data[bit_index] == level) begin
                waited = words;
                return;
            end
        end
    endtask

    // Wait for the sequencer to return to idle, and return the words waited or -1
    task automatic wait_sequencer(input int limit_words, output int waited);
        logic [15:0] data;
        waited = -1;
        wait_words(4);
        for (int words = 0; words <= limit_words; words += 16) begin
            read_register(ENGINE_STATUS, data);
            if (data[2:0] == 3'd0) begin
                waited = words;
                return;
            end
            wait_words(14);
        end
    endtask

    // Wait for the sequencer's step, and return the words waited or -1
    task automatic wait_step(input logic [2:0] step, input int limit_words, output int waited);
        logic [15:0] data;
        waited = -1;
        for (int words = 0; words <= limit_words; words += 16) begin
            read_register(ENGINE_STATUS, data);
            if (data[2:0] == step) begin
                waited = words;
                return;
            end
            wait_words(14);
        end
    endtask

    // Clear the counters, check for some words, and read errors and words
    task automatic count_errors(input int count, output longint errors, output longint words);
        logic [15:0] data [4];
        pulse_control(CLEAR_COUNTERS);
        wait_words(count);
        pulse_control(CAPTURE);
        for (int half = 0; half < 4; half++) read_register(ERRORS_LOW + 5'(half), data[half]);
        errors = longint'({data[1], data[0]});
        words  = longint'({data[3], data[2]});
    endtask

    // Rearm the checker and wait for lock, and return the words waited or -1
    task automatic rearm_and_lock(input int limit_words, output int waited);
        pulse_control(REARM);
        wait_status(STATUS, 1, 1'b1, limit_words, waited);
    endtask

    // Hold the dividers in reset and release them at a phase
    task automatic reset_dividers(input logic [1:0] phase);
        model_reset = 1'b1;
        repeat (2048) @(posedge tick);
        reset_phase = phase;
        model_reset = 1'b0;
        wait_words(4);
    endtask

    // Count ones in even and odd word positions
    task automatic count_ones(input int count, output int even_ones, output int odd_ones);
        even_ones = 0;
        odd_ones  = 0;
        repeat (count) begin
            @(posedge word_clk);
            for (int j = 0; j < 64; j++) begin
                even_ones += int'(word[2 * j]);
                odd_ones  += int'(word[2 * j + 1]);
            end
        end
    endtask

    // Model references

    // Return the code whose threshold best cancels an offset
    function automatic int ideal_code(input real offset_v);
        int  best;
        real distance;
        best = 0;
        distance = 1.0e9;
        for (int c = 0; c < DAC_CODES; c++) begin
            real gap;
            gap = thresholds[c] - offset_v;
            if (gap < 0.0) gap = -gap;
            if (gap < distance) begin
                distance = gap;
                best = c;
            end
        end
        return best;
    endfunction

    // Print a wait, or none when it ran out
    function automatic string words_text(input int waited);
        return (waited >= 0) ? $sformatf("%0d", waited) : "none";
    endfunction

    function automatic int code_distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic bit same_codes(input logic [6:0] a [6], input logic [6:0] b [6]);
        for (int s = 0; s < 6; s++)
            if (a[s] != b[s]) return 1'b0;
        return 1'b1;
    endfunction

    // Upper tail of the unit Gaussian (Abramowitz and Stegun 26.2.17)
    function automatic real gaussian_tail(input real x);
        real magnitude;
        real t;
        real tail;
        magnitude = (x < 0.0) ? -x : x;
        t = 1.0 / (1.0 + 0.2316419 * magnitude);
        tail = t * (0.319381530 + t * (-0.356563782 + t * (1.781477937
               + t * (-1.821255978 + t * 1.330274429))));
        tail = tail * $exp(-magnitude * magnitude / 2.0) / $sqrt(2.0 * PI);
        return (x < 0.0) ? 1.0 - tail : tail;
    endfunction

    // Expected errors of sampler A even at a code over one scan dwell
    function automatic real expected_errors(input int c, input real sigma_v);
        real probability;
        probability = 0.0;
        for (int position = 0; position < 127; position++) begin
            if (eye_level[position] > scalars[OFFSET_V])
                probability += gaussian_tail((eye_level[position] - thresholds[c]) / sigma_v);
            else
                probability += gaussian_tail((thresholds[c] - eye_level[position]) / sigma_v);
        end
        return SCAN_DWELL_WORDS * 64.0 * probability / 127.0;
    endfunction

    // Return the code by which a scan from one code toward another has met a clean dwell with even odds
    function automatic int median_edge(input int from, input int toward, input real sigma_v);
        real all_errored;
        int  step;
        all_errored = 1.0;
        step = (toward >= from) ? 1 : -1;
        for (int c = from; c != toward + step; c += step) begin
            all_errored *= 1.0 - $exp(-expected_errors(c, sigma_v));
            if (all_errored <= 0.5) return c;
        end
        return -1;
    endfunction

    // Read the status figures of a calibration
    task automatic calibration_status(output logic [15:0] status, output logic [15:0] engine);
        read_register(STATUS, status);
        read_register(ENGINE_STATUS, engine);
    endtask

    // Cases

    // Start-up with calibration on constant light, then PRBS7
    task automatic start_up_case();
        logic [15:0] status;
        logic [15:0] engine;
        logic [6:0]  earlier [6];
        logic [6:0]  after [6];
        int          waited;
        int          ideal;
        bit          trimmed_ok;
        longint      errors;
        longint      words;

        begin_case("start-up with calibration on constant light, then PRBS7");
        pattern = LIGHT;
        read_codes(earlier);
        write_register(TIMEOUT_CAL, SAMPLER_TIMEOUT);

        // Start with the bias down
        write_control(1'b0, 1'b0, 1'b0, START_SEQUENCER);
        wait_words(32);
        read_register(ENGINE_STATUS, engine);
        read_register(STATUS, status);
        check("sequencer waits for bias_ok", engine[2:0] == 3'd1 && status[3] == 1'b0,
              $sformatf("step %0d after 32 words, bias time-out %0d", engine[2:0], status[3]));

        // Raise the bias and expect the wait for input_unmodulated
        bias_ok = 1'b1;
        wait_words(64);
        read_register(ENGINE_STATUS, engine);
        read_codes(after);
        check("sequencer waits for input_unmodulated without calibrating",
              engine[2:0] == 3'd2 && same_codes(after, earlier),
              $sformatf("step %0d 64 words after bias_ok, codes %s", engine[2:0], code_list(after)));

        // Declare the light unmodulated and calibrate
        write_control(1'b0, 1'b1, 1'b0, 16'd0);
        wait_step(3'd4, 6 * SAMPLER_TIMEOUT + 256, waited);
        calibration_status(status, engine);
        read_codes(trimmed);
        check("calibration ends waiting for data_on with cal_done",
              waited >= 0 && status[0] == 1'b1,
              $sformatf("words to step 4 %s, step %0d, cal_done %0d", words_text(waited), engine[2:0], status[0]));
        check("calibration raises no flag", status[13:2] == 12'd0 && engine[15:10] == 6'd0,
              $sformatf("status 0x%04h, engine status 0x%04h", status, engine));
        ideal = ideal_code(scalars[OFFSET_V]);
        trimmed_ok = 1'b1;
        for (int s = 0; s < 6; s++)
            if (code_distance(int'(trimmed[s]), ideal) > 1) trimmed_ok = 1'b0;
        check("all six samplers trimmed within one code of the ideal code", trimmed_ok,
              $sformatf("codes %s, ideal %0d for %.1f mV", code_list(trimmed), ideal,
                        scalars[OFFSET_V] * 1e3));

        // Put PRBS7 on the light and declare data on
        pattern = PRBS7;
        write_control(1'b0, 1'b0, 1'b1, 16'd0);
        wait_sequencer(2048, waited);
        read_register(STATUS, status);
        check("sequencer locks the checker on PRBS7 and returns to idle",
              waited >= 0 && status[1] == 1'b1 && status[7] == 1'b0,
              $sformatf("words to idle %s, locked %0d, lock time-out %0d", words_text(waited), status[1], status[7]));
        count_errors(512, errors, words);
        check("no errors on PRBS7 after start-up", errors == 0 && words >= 512,
              $sformatf("%0d errors in %0d words", errors, words));
    endtask

    // Lock from each divider reset phase
    task automatic reset_phase_case(input logic mode, input string name);
        int          waited;
        int          first_rise;
        int          rise_point [4];
        logic [15:0] status;
        longint      errors;
        longint      words;

        begin_case($sformatf("%s lock from all four divider reset phases", name));
        pattern = mode ? PRBS31 : PRBS7;
        write_control(mode, 1'b0, 1'b1, 16'd0);
        for (int phase = 0; phase < 4; phase++) begin
            reset_dividers(2'(phase));

            // Find where in eight bits the word clock now rises
            @(posedge word_clk);
            rise_point[phase] = int'(grid_point % 64);
            rearm_and_lock(256, waited);
            count_errors(256, errors, words);
            read_register(STATUS, status);
            check($sformatf("%s locks from reset phase %0d with no errors", name, phase),
                  waited >= 0 && status[1] == 1'b1 && errors == 0 && words >= 256,
                  $sformatf("words to lock %s, %0d errors in %0d words, word clock at grid point %0d of 64",
                            words_text(waited), errors, words, rise_point[phase]));
        end

        // Expect each phase to move the word two bits, 16 grid points
        first_rise = rise_point[0];
        check($sformatf("%s phases move the word by two bits each", name),
              (rise_point[1] - first_rise + 64) % 64 == 16 && (rise_point[2] - first_rise + 64) % 64 == 32
              && (rise_point[3] - first_rise + 64) % 64 == 48,
              $sformatf("word clock at grid points %0d %0d %0d %0d of 64",
                        rise_point[0], rise_point[1], rise_point[2], rise_point[3]));
        reset_dividers(2'd0);
    endtask

    // Calibration with data on the light
    task automatic modulated_case();
        logic [15:0] status;
        logic [15:0] engine;
        logic [6:0]  earlier [6];
        logic [6:0]  after [6];
        int          waited;

        begin_case("calibration with PRBS7 and with PRBS31 on the light");
        for (int mode = 0; mode < 2; mode++) begin
            string name;
            name = (mode != 0) ? "PRBS31" : "PRBS7";
            pattern = (mode != 0) ? PRBS31 : PRBS7;
            read_codes(earlier);

            // Claim unmodulated light while the data runs
            write_control(1'(mode), 1'b1, 1'b1, START_SEQUENCER);
            wait_sequencer(6 * SAMPLER_TIMEOUT + 2048, waited);
            calibration_status(status, engine);
            read_codes(after);
            check($sformatf("calibration with %s present sets input_modulated for every sampler", name),
                  waited >= 0 && status[2] == 1'b1 && engine[15:10] == 6'b111111 && status[13:8] == 6'd0,
                  $sformatf("words to idle %s, input_modulated %0d, sampler flags %06b, time-outs %06b",
                            words_text(waited), status[2], engine[15:10], status[13:8]));
            check($sformatf("calibration with %s present leaves the codes", name), same_codes(after, earlier),
                  $sformatf("codes %s before, %s after", code_list(earlier), code_list(after)));
            check($sformatf("sequencer still locks on %s", name), status[1] == 1'b1 && status[7] == 1'b0,
                  $sformatf("locked %0d, lock time-out %0d", status[1], status[7]));
        end
        pattern = PRBS7;
        write_control(1'b0, 1'b0, 1'b1, 16'd0);
    endtask

    // Run the sequencer on constant light, then lock on PRBS7
    task automatic calibrate_on_light(output logic [15:0] status, output logic [15:0] engine,
                                      output logic [6:0] after [6], output int waited);
        int locked_after;
        pattern = LIGHT;
        write_control(1'b0, 1'b1, 1'b0, START_SEQUENCER);
        wait_words(4);
        wait_step(3'd4, 6 * SAMPLER_TIMEOUT + 256, waited);
        calibration_status(status, engine);
        read_codes(after);
        pattern = PRBS7;
        write_control(1'b0, 1'b0, 1'b1, 16'd0);
        wait_sequencer(2048, locked_after);
    endtask

    // Trim an offset within the DAC's reach
    task automatic offset_case();
        localparam int  SAMPLER = 2;
        localparam real OFFSET  = 0.030;
        logic [15:0] status;
        logic [15:0] engine;
        logic [6:0]  after [6];
        int          waited;
        int          ideal;
        int          ideal_others;
        bit          others_ok;

        begin_case("+30 mV offset on sampler B even");
        sampler_offset_v[SAMPLER] = OFFSET;
        calibrate_on_light(status, engine, after, waited);
        ideal        = ideal_code(scalars[OFFSET_V] + OFFSET);
        ideal_others = ideal_code(scalars[OFFSET_V]);
        others_ok    = 1'b1;
        for (int s = 0; s < 6; s++)
            if (s != SAMPLER && code_distance(int'(after[s]), ideal_others) > 1) others_ok = 1'b0;
        check("offset trimmed within one code of the ideal code",
              waited >= 0 && status[13:2] == 12'd0 && code_distance(int'(after[SAMPLER]), ideal) <= 1,
              $sformatf("code %0d, ideal %0d for %.1f mV, words to step 4 %s, status 0x%04h",
                        after[SAMPLER], ideal, (scalars[OFFSET_V] + OFFSET) * 1e3, words_text(waited), status));
        check("other samplers stay trimmed", others_ok,
              $sformatf("codes %s, ideal %0d", code_list(after), ideal_others));

        // Remove the offset and restore the trimmed code
        sampler_offset_v[SAMPLER] = 0.0;
        write_register(CODE0 + 5'(SAMPLER), {9'd0, trimmed[SAMPLER]});
    endtask

    // Time out on an offset beyond the DAC's reach, on light and with PRBS31 present
    task automatic beyond_reach_case();
        localparam int SAMPLER = 3;
        logic [15:0] status;
        logic [15:0] engine;
        logic [6:0]  earlier [6];
        logic [6:0]  after [6];
        int          waited;
        bit          light_flagged;
        bit          data_flagged;

        begin_case($sformatf("+%0.0f mV offset on sampler B odd, beyond the DAC's reach", BEYOND_VOLTS * 1e3));
        sampler_offset_v[SAMPLER] = BEYOND_VOLTS;

        // Calibrate on constant light
        read_codes(earlier);
        calibrate_on_light(status, engine, after, waited);
        light_flagged = waited >= 0 && status[8 + SAMPLER] == 1'b1 && status[5] == 1'b1
                        && after[SAMPLER] == earlier[SAMPLER];
        check("constant light: the sampler times out, flagged, with its code restored",
              light_flagged && status[13:8] == 6'(1 << SAMPLER) && status[2] == 1'b0,
              $sformatf("words to step 4 %s, sampler time-outs %06b, calibration time-out %0d, code %0d before and after %0d, input_modulated %0d",
                        words_text(waited), status[13:8], status[5], earlier[SAMPLER], after[SAMPLER], status[2]));

        // Calibrate again with PRBS31 on the light
        pattern = PRBS31;
        read_codes(earlier);
        write_control(1'b1, 1'b1, 1'b1, START_SEQUENCER);
        wait_sequencer(6 * SAMPLER_TIMEOUT + 2048, waited);
        calibration_status(status, engine);
        read_codes(after);
        data_flagged = waited >= 0 && status[8 + SAMPLER] == 1'b1 && engine[10 + SAMPLER] == 1'b0
                       && after[SAMPLER] == earlier[SAMPLER];
        check("PRBS31 present: the sampler still times out rather than finding a crossing",
              data_flagged && status[13:8] == 6'(1 << SAMPLER),
              $sformatf("words to idle %s, sampler time-outs %06b, modulated flags %06b, code %0d before and after %0d",
                        words_text(waited), status[13:8], engine[15:10], earlier[SAMPLER], after[SAMPLER]));
        timeout_flagged = (light_flagged && data_flagged) ? 1 : 0;

        // Remove the offset and return to PRBS7
        sampler_offset_v[SAMPLER] = 0.0;
        pattern = PRBS7;
        write_control(1'b0, 1'b0, 1'b1, 16'd0);
        rearm_and_lock(256, waited);
    endtask

    // Watch lock over some words, and return the words seen locked
    task automatic locked_words(input int count, output int seen);
        logic [15:0] status;
        seen = 0;
        for (int words = 0; words < count; words += 2) begin
            read_register(STATUS, status);
            if (status[1]) seen += 2;
        end
    endtask

    // Drop lock on bad words
    task automatic lock_drop_case();
        int     waited;
        int     dropped;
        int     seen;
        longint errors;
        longint words;

        begin_case("checker drops lock on bad words and never locks on zeros");
        pattern = PRBS7;
        write_control(1'b0, 1'b0, 1'b1, 16'd0);
        rearm_and_lock(256, waited);
        check("locked on PRBS7 before the bad words", waited >= 0, $sformatf("words to lock %s", words_text(waited)));

        // Switch the light to all zeros mid-run
        pattern = ZEROS;
        wait_status(STATUS, 1, 1'b0, 64, dropped);
        check("lock drops on an all-zero stream", dropped >= 0 && dropped <= 16,
              $sformatf("words to drop %s", words_text(dropped)));
        rearm_and_lock(256, waited);
        locked_words(256, seen);
        check("an all-zero stream never locks", waited < 0 && seen == 0,
              $sformatf("no lock in 256 words after a rearm, then locked in %0d of 256 more", seen));

        // Push every sampler far up mid-run, so that every bit reads one
        pattern = PRBS7;
        rearm_and_lock(256, waited);
        foreach (sampler_offset_v[s]) sampler_offset_v[s] = BEYOND_VOLTS;
        wait_status(STATUS, 1, 1'b0, 64, dropped);
        check($sformatf("lock drops on a +%0.0f mV offset at every sampler", BEYOND_VOLTS * 1e3),
              waited >= 0 && dropped >= 0 && dropped <= 16,
              $sformatf("words to lock %s, words to drop %s", words_text(waited), words_text(dropped)));
        foreach (sampler_offset_v[s]) sampler_offset_v[s] = 0.0;

        // Change the light to PRBS31 without a mode write, then write the mode
        rearm_and_lock(256, waited);
        pattern = PRBS31;
        wait_status(STATUS, 1, 1'b0, 64, dropped);
        check("lock drops when PRBS31 replaces PRBS7 without a mode write",
              waited >= 0 && dropped >= 0 && dropped <= 16,
              $sformatf("words to lock %s, words to drop %s", words_text(waited), words_text(dropped)));
        write_control(1'b1, 1'b0, 1'b1, 16'd0);
        wait_status(STATUS, 1, 1'b1, 256, waited);
        count_errors(256, errors, words);
        check("the PRBS31 mode write relocks with no errors", waited >= 0 && errors == 0 && words >= 256,
              $sformatf("words to lock %s, %0d errors in %0d words", words_text(waited), errors, words));

        pattern = PRBS7;
        write_control(1'b0, 1'b0, 1'b1, 16'd0);
        wait_status(STATUS, 1, 1'b1, 256, waited);
    endtask

    // Run a margin scan of sampler A even and return its registers
    task automatic run_scan(input logic [6:0] first, input logic [6:0] last,
                            output logic [15:0] status, output logic [15:0] engine,
                            output logic [15:0] result, output int waited);
        int codes_scanned;
        codes_scanned = code_distance(int'(first), int'(last)) + 1;
        write_register(SCAN_SELECT, 16'h0000);
        write_register(SCAN_CODES, {1'b0, last, 1'b0, first});
        write_register(SCAN_DWELL, 16'(SCAN_DWELL_WORDS));
        write_register(SCAN_PROBE, {9'd0, SCAN_MIDDLE});
        pulse_control(START_SCAN);
        wait_words(4);
        wait_status(STATUS, 14, 1'b1, codes_scanned * (SCAN_DWELL_WORDS + 24) + 256, waited);
        read_register(STATUS, status);
        read_register(ENGINE_STATUS, engine);
        read_register(SCAN_RESULT, result);
    endtask

    // Find both eye edges at the scan photocurrent
    task automatic margin_scan_case();
        logic [15:0] status;
        logic [15:0] engine;
        logic [15:0] result;
        logic [15:0] probe_errors;
        int          waited;
        int          model_first;
        int          model_last;
        int          first;
        int          last;
        real         sigma_v;
        real         spread;
        longint      errors;
        longint      words;

        begin_case($sformatf("margin scan of sampler A even at %0.0f uApp", SCAN_AMPLITUDE_UAPP));
        amplitude_uapp = SCAN_AMPLITUDE_UAPP;
        pattern = PRBS7;
        write_control(1'b0, 1'b0, 1'b1, 16'd0);
        rearm_and_lock(256, waited);
        count_errors(128, errors, words);
        check("voted PRBS7 at the scan photocurrent locks with no errors",
              waited >= 0 && errors == 0 && words >= 128,
              $sformatf("words to lock %s, %0d errors in %0d words", words_text(waited), errors, words));

        // Average the model's eye at every PRBS7 position.
        // PRBS7 repeats every 127 bits, so decision k sees position k mod 127.
        eye_collect = 1'b1;
        wait (eye_decisions == EYE_DECISIONS);
        eye_collect = 1'b0;
        foreach (eye_level[p]) eye_level[p] = 0.0;
        foreach (eye_samples[k]) eye_level[k % 127] += eye_samples[k] / (EYE_DECISIONS / 127);
        spread = 0.0;
        foreach (eye_samples[k]) spread += (eye_samples[k] - eye_level[k % 127]) ** 2;
        spread  = $sqrt(spread / EYE_DECISIONS);
        sigma_v = scalars[NOISE_V_RMS];

        // Take as the model's edges the median first and last clean codes of a scan.
        // A dwell is clean with probability exp(-expected errors), and the scan
        // reports the outermost clean codes, which lie outside the even-odds codes.
        model_first = median_edge(int'(SCAN_START), int'(SCAN_END), sigma_v);
        model_last  = median_edge(int'(SCAN_END), int'(SCAN_START), sigma_v);

        // Scan the whole eye
        run_scan(SCAN_START, SCAN_END, status, engine, result, waited);
        read_register(SCAN_ERRORS, probe_errors);
        first = int'(result[6:0]);
        last  = int'(result[14:8]);
        check("scan finds both edges inside the scanned range",
              waited >= 0 && engine[7] == 1'b0 && result[15] == 1'b1 && status[15] == 1'b0
              && first > SCAN_START && last < SCAN_END && first <= last,
              $sformatf("codes %0d to %0d, first error-free %0d, last error-free %0d, beyond_reach %0d, refused %0d, words to done %s",
                        SCAN_START, SCAN_END, first, last, status[15], engine[7], words_text(waited)));
        check("edges within two codes of the model's eye",
              model_first >= 0 && code_distance(first, model_first) <= 2 && code_distance(last, model_last) <= 2,
              $sformatf("model edges %0d and %0d from %0d decisions, noise %.2f mV rms in the model, %.2f mV measured",
                        model_first, model_last, EYE_DECISIONS, sigma_v * 1e3, spread * 1e3));
        check("probe code in the eye is error-free", probe_errors == 16'd0,
              $sformatf("%0d errors at code %0d", probe_errors, SCAN_MIDDLE));
        read_register(STATUS, status);
        check("lock held through the scan", status[1] == 1'b1, $sformatf("locked %0d", status[1]));

        // End the scan inside the eye
        run_scan(SCAN_START, SCAN_MIDDLE, status, engine, result, waited);
        check("an error-free end code is flagged beyond reach",
              waited >= 0 && status[15] == 1'b1 && engine[9] == 1'b1 && engine[8] == 1'b0,
              $sformatf("codes %0d to %0d, beyond_reach %0d, end error-free %0d, start error-free %0d",
                        SCAN_START, SCAN_MIDDLE, status[15], engine[9], engine[8]));

        amplitude_uapp = 100.0;
        rearm_and_lock(256, waited);
    endtask

    // Move code0 alone with sub-receiver A passed through both voters
    task automatic code_zero_case();
        localparam int STEP  = 20;
        localparam int WORDS = 32;
        int          even_ones [3];
        int          odd_ones [3];
        int          settings [3];
        real         even_fraction [3];
        real         odd_fraction [3];
        real         odd_change;
        int          waited;

        begin_case("code0 moves only sub-receiver A's even positions");
        pattern = LIGHT;
        write_register(SELECT, 16'h0005);
        settings = '{int'(trimmed[0]), int'(trimmed[0]) + STEP, int'(trimmed[0]) - STEP};
        for (int k = 0; k < 3; k++) begin
            write_register(CODE0, 16'(settings[k]));
            wait_words(8);
            count_ones(WORDS, even_ones[k], odd_ones[k]);
            even_fraction[k] = real'(even_ones[k]) / (WORDS * 64);
            odd_fraction[k]  = real'(odd_ones[k]) / (WORDS * 64);
        end
        odd_change = 0.0;
        for (int k = 1; k < 3; k++) begin
            real change;
            change = odd_fraction[k] - odd_fraction[0];
            if (change < 0.0) change = -change;
            if (change > odd_change) odd_change = change;
        end
        check("even ones follow code0",
              even_fraction[0] > 0.3 && even_fraction[0] < 0.7 && even_fraction[1] < 0.05 && even_fraction[2] > 0.95,
              $sformatf("even ones %.3f %.3f %.3f at codes %0d %0d %0d",
                        even_fraction[0], even_fraction[1], even_fraction[2], settings[0], settings[1], settings[2]));
        check("odd ones stay put", odd_fraction[0] > 0.3 && odd_fraction[0] < 0.7 && odd_change < 0.05,
              $sformatf("odd ones %.3f %.3f %.3f, largest change %.3f",
                        odd_fraction[0], odd_fraction[1], odd_fraction[2], odd_change));

        // Restore code0 and voting
        write_register(CODE0, {9'd0, trimmed[0]});
        write_register(SELECT, 16'h0000);
        pattern = PRBS7;
        rearm_and_lock(256, waited);
    endtask

    // Calibrate on constant light and print the codes only
    task automatic find_codes();
        logic [15:0] status;
        logic [15:0] engine;
        int          waited;
        int          found;

        // Start with the bias down, then raise it
        pattern        = LIGHT;
        amplitude_uapp = 100.0;
        write_register(TIMEOUT_CAL, SAMPLER_TIMEOUT);
        write_control(1'b0, 1'b0, 1'b0, START_SEQUENCER);
        wait_words(32);
        bias_ok = 1'b1;
        wait_step(3'd2, 1024, waited);
        $display("words_to_unmodulated_wait = %0d", waited);

        // Declare the light unmodulated and calibrate
        write_control(1'b0, 1'b1, 1'b0, 16'd0);
        wait_step(3'd4, 6 * SAMPLER_TIMEOUT + 256, waited);
        calibration_status(status, engine);
        read_codes(trimmed);

        // Count samplers with neither time-out nor input_modulated
        found = 0;
        for (int s = 0; s < 6; s++) begin
            $display("code%0d = %0d", s, trimmed[s]);
            if (!status[8 + s] && !engine[10 + s]) found++;
        end
        $display("codes_found = %0d", found);
        $display("sampler_timeouts = %06b", status[13:8]);
        $display("sampler_modulated = %06b", engine[15:10]);
        $display("ideal_code = %0d", ideal_code(scalars[OFFSET_V]));
        $display("words_to_cal_done = %0d", waited);
        $display("cal_done = %0d", waited >= 0 && status[0]);
    endtask

    // Run every case

    initial begin
        if (!$value$plusargs("model_params=%s", parameter_path))
            $fatal(1, "logic bench: no parameter file, give +model_params=FILE");
        read_parameters(parameter_path, scalars, thresholds);

        failures         = 0;
        cases            = 0;
        timeout_flagged  = 0;
        case_number      = 0;
        control_bits     = 3'd0;
        grid_point       = 0;
        eye_collect      = 1'b0;
        model_reset      = 1'b1;
        reset_phase      = 2'd0;
        pattern          = LIGHT;
        amplitude_uapp   = 100.0;
        extinction_db    = 6.0;
        foreach (sampler_offset_v[s]) sampler_offset_v[s] = 0.0;
        rst_n            = 1'b0;
        bias_ok          = 1'b0;
        reg_address      = 5'd0;
        reg_write_data   = 16'd0;
        reg_write_enable = 1'b0;

        // Release the model, then the logic
        repeat (512) @(posedge tick);
        model_reset = 1'b0;
        wait_words(4);
        rst_n = 1'b1;
        wait_words(4);

        // Find the codes alone when asked
        if ($test$plusargs("find_codes")) begin
            find_codes();
            $display("logic bench: %0d grid points, %0d words", grid_point, grid_point / 1024);
            $finish;
        end

        start_up_case();
        reset_phase_case(1'b0, "PRBS7");
        reset_phase_case(1'b1, "PRBS31");
        modulated_case();
        offset_case();
        beyond_reach_case();
        lock_drop_case();
        margin_scan_case();
        code_zero_case();

        $display("");
        $display("logic bench: %0d grid points, %0d words", grid_point, grid_point / 1024);
        finish_run();
    end

endmodule
