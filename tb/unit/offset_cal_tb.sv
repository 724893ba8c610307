// Offset calibration testbench

module offset_cal_tb;

    logic            clk = 1'b0;
    logic            reset_n;
    logic            start;
    logic [2:0]      sampler;
    logic [127:0]    word;
    logic [127:0]    word_captured;
    logic [15:0]     cal_words;
    logic [15:0]     timeout_words;
    logic [5:0][6:0] codes;
    logic [1:0]      sel_even;
    logic [1:0]      sel_odd;
    logic            code_write;
    logic [2:0]      code_index;
    logic [6:0]      code_value;
    logic            select_write;
    logic [1:0]      cal_sel_even;
    logic [1:0]      cal_sel_odd;
    logic            finished;
    logic            timed_out;
    logic            modulated;

    integer          failures;
    integer          words_taken;
    logic [1:0]      seen_sel_even;
    logic [1:0]      seen_sel_odd;

    always #4 clk = ~clk;

    offset_cal dut (
        .clk           (clk),
        .reset_n       (reset_n),
        .start         (start),
        .sampler       (sampler),
        .word          (word_captured),
        .cal_words     (cal_words),
        .timeout_words (timeout_words),
        .codes         (codes),
        .code_write    (code_write),
        .code_index    (code_index),
        .code_value    (code_value),
        .select_write  (select_write),
        .sel_even      (cal_sel_even),
        .sel_odd       (cal_sel_odd),
        .finished      (finished),
        .timed_out     (timed_out),
        .modulated     (modulated)
    );

    lane_standin lane (
        .clk      (clk),
        .codes    (codes),
        .sel_even (sel_even),
        .sel_odd  (sel_odd),
        .word     (word)
    );

    // Hold the codes and selects as the register block does
    always @(posedge clk) begin
        word_captured <= word;
        if (code_write) codes[code_index] <= code_value;
        if (select_write) begin
            sel_even <= cal_sel_even;
            sel_odd  <= cal_sel_odd;
        end
    end

    task automatic fail(input string message);
        failures = failures + 1;
        $display("  FAIL %s", message);
    endtask

    // Run one sampler and note the selects halfway
    task automatic calibrate(input integer index);
        @(posedge clk);
        #1;
        sampler     = 3'(index);
        start       = 1'b1;
        @(posedge clk);
        #1;
        start       = 1'b0;
        words_taken = 1;
        repeat (100) @(posedge clk);
        seen_sel_even = sel_even;
        seen_sel_odd  = sel_odd;
        words_taken   = words_taken + 100;
        while (!finished && words_taken < 20000) begin
            @(posedge clk);
            words_taken = words_taken + 1;
        end
        repeat (2) @(posedge clk);
        #1;
    endtask

    // Expect a code within one step of the offset's own code, and the nearest code where given
    task automatic expect_trim(input string name, input integer index, input integer offset_uv,
                               input integer nearest);
        integer error_uv;
        error_uv = 1600 * (integer'(codes[index]) - 64) - offset_uv;
        $display("  %s: code %0d, %0d uV from the offset, %0d words", name, codes[index], error_uv, words_taken);
        if (error_uv > 1600 || error_uv < -1600) fail($sformatf("%s: code %0d", name, codes[index]));
        if (nearest >= 0 && codes[index] != 7'(nearest))
            fail($sformatf("%s: code %0d, nearest is %0d", name, codes[index], nearest));
        if (timed_out || modulated) fail($sformatf("%s: flags timed_out %0d modulated %0d", name, timed_out, modulated));
    endtask

    task automatic expect_selects(input string name, input logic [1:0] even, input logic [1:0] odd);
        if (seen_sel_even != even || seen_sel_odd != odd)
            fail($sformatf("%s: selects %0d/%0d during, expected %0d/%0d", name, seen_sel_even, seen_sel_odd, even, odd));
        if (sel_even != 2'd0 || sel_odd != 2'd0)
            fail($sformatf("%s: selects %0d/%0d after, expected voting", name, sel_even, sel_odd));
    endtask

    task automatic set_offsets(input integer a_even, input integer a_odd, input integer b_even,
                               input integer b_odd, input integer c_even, input integer c_odd);
        lane.offset_uv[0] = a_even;
        lane.offset_uv[1] = a_odd;
        lane.offset_uv[2] = b_even;
        lane.offset_uv[3] = b_odd;
        lane.offset_uv[4] = c_even;
        lane.offset_uv[5] = c_odd;
    endtask

    initial begin
        logic [5:0][6:0] codes_before;

        failures      = 0;
        reset_n       = 1'b0;
        start         = 1'b0;
        sampler       = '0;
        cal_words     = 16'd16;
        timeout_words = 16'd2500;
        codes         = {6{7'd64}};
        sel_even      = 2'd0;
        sel_odd       = 2'd0;
        word_captured = '0;
        lane.noise_uv = 1000;
        lane.seed     = 12345;
        repeat (3) @(posedge clk);
        #1;
        reset_n = 1'b1;

        // Trim +30 mV on A even while the odd bits read all ones.
        // The other even samplers would outvote A, so a wrong select shows.
        $display("case plus_30_mv");
        set_offsets(30000, 200000, -40000, 200000, -40000, 200000);
        codes_before = codes;
        calibrate(0);
        expect_trim("A even +30 mV", 0, 30000, 83);
        expect_selects("A even", 2'd1, 2'd0);
        for (integer s = 1; s < 6; s++)
            if (codes[s] != codes_before[s]) fail($sformatf("code%0d moved to %0d", s, codes[s]));

        // Trim -30 mV on B odd
        $display("case minus_30_mv");
        set_offsets(0, 40000, 200000, -30000, 0, 40000);
        calibrate(3);
        expect_trim("B odd -30 mV", 3, -30000, 45);
        expect_selects("B odd", 2'd0, 2'd2);

        // Search down from a high earlier code on C odd
        $display("case from_high_code");
        set_offsets(0, 0, 0, 0, 0, 10000);
        codes[5] = 7'd120;
        calibrate(5);
        expect_trim("C odd +10 mV from 120", 5, 10000, 70);
        expect_selects("C odd", 2'd0, 2'd3);

        // Accept a crossing that is just steep enough, and flag one that is not.
        // With 25 mV rms of noise 28 codes reach 96% and 4%, with 40 mV only 87% and 13%.
        $display("case steepness");
        set_offsets(30000, 0, 0, 0, 0, 0);
        codes[0]      = 7'd64;
        lane.noise_uv = 25000;
        calibrate(0);
        expect_trim("A even +30 mV, 25 mV noise", 0, 30000, -1);
        codes[0]      = 7'd64;
        lane.noise_uv = 40000;
        calibrate(0);
        $display("  A even +30 mV, 40 mV noise: code %0d, timed_out %0d, modulated %0d", codes[0], timed_out, modulated);
        if (!modulated || timed_out || codes[0] != 7'd64) fail("a shallow crossing was accepted");
        lane.noise_uv = 1000;
        codes[0]      = 7'd83;

        // Time out beyond the DAC reach, both ways, and restore the code
        $display("case beyond_reach");
        set_offsets(0, 0, 0, 0, 200000, 0);
        codes[4] = 7'd66;
        calibrate(4);
        $display("  C even +200 mV: code %0d, timed_out %0d, modulated %0d, %0d words",
                 codes[4], timed_out, modulated, words_taken);
        if (!timed_out || modulated || codes[4] != 7'd66) fail("no time-out at +200 mV");
        if (words_taken < 2500 || words_taken > 2510) fail($sformatf("time-out after %0d words", words_taken));
        set_offsets(-200000, 0, 0, 0, 0, 0);
        codes_before = codes;
        calibrate(0);
        $display("  A even -200 mV: code %0d, timed_out %0d, modulated %0d", codes[0], timed_out, modulated);
        if (!timed_out || modulated || codes[0] != codes_before[0]) fail("no time-out at -200 mV");

        // Flag data on the input and leave the code
        $display("case modulated");
        set_offsets(0, 5000, 0, 0, 0, 0);
        lane.pattern      = 7;
        lane.amplitude_uv = 140000;
        codes[1] = 7'd70;
        calibrate(1);
        $display("  A odd with PRBS7: code %0d, timed_out %0d, modulated %0d", codes[1], timed_out, modulated);
        if (!modulated || timed_out || codes[1] != 7'd70) fail("PRBS7 not flagged as modulated");
        lane.pattern = 31;
        calibrate(2);
        $display("  B even with PRBS31: code %0d, timed_out %0d, modulated %0d", codes[2], timed_out, modulated);
        if (!modulated || timed_out || codes[2] != codes_before[2]) fail("PRBS31 not flagged as modulated");

        // Time out with PRBS31 present when the whole eye is beyond reach.
        // The limiting PA2 keeps the swing near 112 mV a side.
        $display("case beyond_reach_with_data");
        set_offsets(0, 0, 0, 0, 250000, 0);
        lane.amplitude_uv = 112000;
        calibrate(4);
        $display("  C even +250 mV with PRBS31: code %0d, timed_out %0d, modulated %0d", codes[4], timed_out, modulated);
        if (!timed_out || modulated || codes[4] != 7'd66) fail("no time-out at +250 mV with PRBS31");

        // Flag data whose eye reaches into the DAC range
        $display("case partly_beyond_reach_with_data");
        set_offsets(0, 0, 0, 0, 200000, 0);
        lane.amplitude_uv = 140000;
        calibrate(4);
        $display("  C even +200 mV with PRBS31 at 140 mV: code %0d, timed_out %0d, modulated %0d", codes[4], timed_out, modulated);
        if (timed_out == modulated || codes[4] != 7'd66) fail("no flag at +200 mV with PRBS31 at 140 mV");

        $display("offset_cal_failures = %0d", failures);
        if (failures != 0) $fatal(1, "offset_cal testbench failed");
        $finish;
    end

endmodule
