// Closed-loop testbench of the logic top

module mazvote_logic_tb;

    logic            clk = 1'b0;
    logic            rst_n;
    logic [127:0]    word;
    logic            bias_ok;
    logic [4:0]      reg_address;
    logic [15:0]     reg_write_data;
    logic            reg_write_enable;
    logic [15:0]     reg_read_data;
    logic [6:0]      code0;
    logic [6:0]      code1;
    logic [6:0]      code2;
    logic [6:0]      code3;
    logic [6:0]      code4;
    logic [6:0]      code5;
    logic [1:0]      sel_even;
    logic [1:0]      sel_odd;
    logic [5:0][6:0] codes;

    // Register addresses
    localparam logic [4:0] CONTROL       = 5'h00;
    localparam logic [4:0] STATUS        = 5'h01;
    localparam logic [4:0] ENGINE_STATUS = 5'h02;
    localparam logic [4:0] CODE0         = 5'h03;
    localparam logic [4:0] SCAN_SELECT   = 5'h0A;
    localparam logic [4:0] SCAN_CODES    = 5'h0B;
    localparam logic [4:0] SCAN_DWELL    = 5'h0C;
    localparam logic [4:0] SCAN_PROBE    = 5'h0D;
    localparam logic [4:0] SCAN_RESULT   = 5'h0E;
    localparam logic [4:0] SCAN_ERRORS   = 5'h0F;
    localparam logic [4:0] CAL_WORDS     = 5'h12;
    localparam logic [4:0] TIMEOUT_CAL   = 5'h15;
    localparam logic [4:0] ERRORS_LOW    = 5'h18;
    localparam logic [4:0] WORDS_LOW     = 5'h1A;

    // Control bits
    localparam logic [15:0] MODE_PRBS31     = 16'h0001;
    localparam logic [15:0] UNMODULATED     = 16'h0002;
    localparam logic [15:0] DATA_ON         = 16'h0004;
    localparam logic [15:0] START_SEQUENCER = 16'h0008;
    localparam logic [15:0] START_SCAN      = 16'h0010;
    localparam logic [15:0] CLEAR_COUNTERS  = 16'h0020;
    localparam logic [15:0] CAPTURE         = 16'h0040;

    integer          failures;
    integer          offsets_uv [6];

    always #4 clk = ~clk;

    mazvote_logic dut (.*);

    assign codes = {code5, code4, code3, code2, code1, code0};

    lane_standin lane (
        .clk      (clk),
        .codes    (codes),
        .sel_even (sel_even),
        .sel_odd  (sel_odd),
        .word     (word)
    );

    task automatic fail(input string message);
        failures = failures + 1;
        $display("  FAIL %s", message);
    endtask

    task automatic write_register(input logic [4:0] where, input logic [15:0] value);
        @(posedge clk);
        #1;
        reg_address      = where;
        reg_write_data   = value;
        reg_write_enable = 1'b1;
        @(posedge clk);
        #1;
        reg_write_enable = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] where, output logic [15:0] value);
        @(posedge clk);
        #1;
        reg_address = where;
        @(posedge clk);
        #1;
        value = reg_read_data;
    endtask

    // Poll a register until the masked bits match
    task automatic wait_register(input logic [4:0] where, input logic [15:0] mask, input logic [15:0] value,
                                 input integer limit_words, output integer words);
        logic [15:0] read_value;
        words = 0;
        read_register(where, read_value);
        while ((read_value & mask) != value && words < limit_words) begin
            repeat (14) @(posedge clk);
            read_register(where, read_value);
            words = words + 16;
        end
        if ((read_value & mask) != value)
            fail($sformatf("register 0x%02h reads 0x%04h after %0d words", where, read_value, words));
    endtask

    task automatic set_offsets(input integer a_even, input integer a_odd, input integer b_even,
                               input integer b_odd, input integer c_even, input integer c_odd);
        offsets_uv[0] = a_even;
        offsets_uv[1] = a_odd;
        offsets_uv[2] = b_even;
        offsets_uv[3] = b_odd;
        offsets_uv[4] = c_even;
        offsets_uv[5] = c_odd;
        for (integer s = 0; s < 6; s++) lane.offset_uv[s] = offsets_uv[s];
    endtask

    // Run the sequencer to its end and return the status
    task automatic run_sequence(input logic [15:0] control, output logic [15:0] status);
        integer words;
        write_register(CONTROL, control | START_SEQUENCER);
        wait_register(ENGINE_STATUS, 16'h0007, 16'h0000, 40000, words);
        read_register(STATUS, status);
        $display("  sequence ended after %0d words, status 0x%04h, codes %0d %0d %0d %0d %0d %0d",
                 words, status, code0, code1, code2, code3, code4, code5);
    endtask

    // Divide, rounding toward minus infinity
    function automatic integer floor_divide(input integer numerator, input integer denominator);
        integer quotient;
        quotient = numerator / denominator;
        if (quotient * denominator > numerator) quotient = quotient - 1;
        return quotient;
    endfunction

    task automatic expect_trimmed(input string name, input integer skip);
        integer error_uv;
        for (integer s = 0; s < 6; s++) begin
            if (s == skip) continue;
            error_uv = 1600 * (integer'(codes[s]) - 64) - offsets_uv[s];
            if (error_uv > 1600 || error_uv < -1600)
                fail($sformatf("%s: code%0d is %0d, %0d uV from its offset", name, s, codes[s], error_uv));
        end
    endtask

    // Run a scan and return the result
    task automatic run_scan(input integer sub, input integer odd, output logic [15:0] result,
                            output logic [15:0] status);
        integer words;
        write_register(SCAN_SELECT, 16'(4 * odd + sub));
        write_register(CONTROL, DATA_ON | START_SCAN);
        wait_register(ENGINE_STATUS, 16'h0040, 16'h0000, 20000, words);
        read_register(SCAN_RESULT, result);
        read_register(STATUS, status);
        $display("  scan of sampler %0d: %0d words, first %0d, last %0d, found %0d, status 0x%04h",
                 2 * sub + odd, words, result[6:0], result[14:8], result[15], status);
    endtask

    initial begin
        logic [15:0]     status;
        logic [15:0]     result;
        logic [15:0]     value;
        logic [15:0]     error_count;
        logic [15:0]     word_count;
        logic [5:0][6:0] codes_before;
        integer          words;
        integer          eye_first;
        integer          eye_last;

        failures         = 0;
        rst_n            = 1'b0;
        bias_ok          = 1'b0;
        reg_address      = '0;
        reg_write_data   = '0;
        reg_write_enable = 1'b0;
        lane.noise_uv    = 1000;
        lane.seed        = 2024;
        set_offsets(30000, -12000, 5000, 0, -25000, 8000);
        repeat (3) @(posedge clk);
        #1;
        rst_n = 1'b1;
        write_register(CAL_WORDS, 16'd16);
        write_register(TIMEOUT_CAL, 16'd2500);
        write_register(SCAN_DWELL, 16'd16);

        // Trim all six samplers on an unmodulated input, then lock PRBS7
        $display("case sequence_trims_and_locks");
        fork
            begin
                repeat (50) @(posedge clk);
                bias_ok = 1'b1;
            end
            write_register(CONTROL, START_SEQUENCER);
        join
        wait_register(ENGINE_STATUS, 16'h0007, 16'h0002, 200, words);
        write_register(CONTROL, UNMODULATED);
        wait_register(STATUS, 16'h0001, 16'h0001, 30000, words);
        $display("  cal_done after %0d words, codes %0d %0d %0d %0d %0d %0d",
                 words, code0, code1, code2, code3, code4, code5);
        expect_trimmed("unmodulated trim", -1);
        lane.pattern      = 7;
        lane.amplitude_uv = 112000;
        write_register(CONTROL, DATA_ON);
        wait_register(ENGINE_STATUS, 16'h0007, 16'h0000, 2000, words);
        read_register(STATUS, status);
        $display("  status 0x%04h after the sequence", status);
        if (status != 16'h0003) fail($sformatf("status 0x%04h, expected cal_done and locked only", status));
        write_register(CONTROL, DATA_ON | CLEAR_COUNTERS);
        repeat (300) @(posedge clk);
        write_register(CONTROL, DATA_ON | CAPTURE);
        read_register(ERRORS_LOW, error_count);
        read_register(WORDS_LOW, word_count);
        $display("  %0d errors in %0d words", error_count, word_count);
        if (error_count != 0 || word_count < 300) fail("errors after lock");

        // Find both eye edges of B even at a small swing
        $display("case scan_edges");
        lane.amplitude_uv = 40000;
        codes_before = codes;
        write_register(SCAN_CODES, {1'b0, 7'd127, 1'b0, 7'd0});
        write_register(SCAN_PROBE, 16'd30);
        run_scan(1, 0, result, status);
        read_register(SCAN_PROBE, value);
        read_register(SCAN_ERRORS, error_count);
        eye_first = 64 + floor_divide(offsets_uv[2] - lane.amplitude_uv, 1600) + 1;
        eye_last  = 64 + floor_divide(offsets_uv[2] + lane.amplitude_uv, 1600);
        $display("  noise-free eye from code %0d to %0d, %0d errors at code 30", eye_first, eye_last, error_count);
        if (!result[15] || result[6:0] < 7'(eye_first) || result[6:0] > 7'(eye_first + 2)
            || result[14:8] < 7'(eye_last - 2) || result[14:8] > 7'(eye_last))
            fail("scan edges not within two codes inside the noise-free eye");
        if (status[15] || !status[14] || !status[1]) fail($sformatf("scan status 0x%04h", status));
        if (!value[15] || error_count < 16'd400) fail("no errors counted at the probe code");
        if (codes != codes_before || sel_even != 2'd0 || sel_odd != 2'd0) fail("codes or selects not restored");

        // Flag the ends as beyond reach at full swing
        $display("case scan_beyond_reach");
        lane.amplitude_uv = 112000;
        run_scan(1, 0, result, status);
        if (!status[15] || result[6:0] != 7'd0 || result[14:8] != 7'd127) fail("scan at full swing not beyond reach");
        read_register(ENGINE_STATUS, value);
        if (value[9:8] != 2'b11) fail($sformatf("beyond reach bits %b, expected 11", value[9:8]));

        // Write a code while idle
        $display("case code_override");
        write_register(CODE0 + 5'd3, 16'd50);
        repeat (2) @(posedge clk);
        if (code3 != 7'd50) fail($sformatf("code3 is %0d after an override of 50", code3));
        write_register(CODE0 + 5'd3, 16'(codes_before[3]));

        // Calibrate with PRBS31 on the input, then relock in PRBS31
        $display("case calibration_with_data");
        lane.pattern = 31;
        codes_before = codes;
        run_sequence(MODE_PRBS31 | UNMODULATED | DATA_ON, status);
        read_register(ENGINE_STATUS, value);
        if (status[13:0] != 14'h0007 || value[15:10] != 6'b111111)
            fail($sformatf("status 0x%04h, modulated samplers %b", status, value[15:10]));
        if (codes != codes_before) fail("codes moved during calibration with data");

        // Time out on an offset beyond reach, unmodulated and with PRBS31 present.
        // The others trim again or flag the data.
        $display("case beyond_reach_timeout");
        lane.pattern = 0;
        set_offsets(30000, -12000, 5000, 0, 250000, 8000);
        codes_before = codes;
        write_register(CONTROL, MODE_PRBS31 | UNMODULATED | START_SEQUENCER);
        wait_register(ENGINE_STATUS, 16'h0007, 16'h0004, 40000, words);
        read_register(STATUS, status);
        $display("  calibration ended after %0d words, status 0x%04h, codes %0d %0d %0d %0d %0d %0d",
                 words, status, code0, code1, code2, code3, code4, code5);
        if (status[13:0] != 14'h1021) fail($sformatf("status 0x%04h, expected cal_done and time-outs of calibration and sampler 4", status));
        if (code4 != codes_before[4]) fail("code4 not restored after its time-out");
        expect_trimmed("trim beside a sampler out of reach", 4);
        lane.pattern      = 31;
        lane.amplitude_uv = 112000;
        write_register(CONTROL, MODE_PRBS31 | DATA_ON);
        wait_register(ENGINE_STATUS, 16'h0007, 16'h0000, 2000, words);
        read_register(STATUS, status);
        if (status[13:0] != 14'h1023) fail($sformatf("status 0x%04h, expected lock after the time-out", status));
        lane.pattern      = 31;
        lane.amplitude_uv = 112000;
        run_sequence(MODE_PRBS31 | UNMODULATED | DATA_ON, status);
        read_register(ENGINE_STATUS, value);
        if (status[13:0] != 14'h1027 || value[15:10] != 6'b101111)
            fail($sformatf("status 0x%04h, modulated samplers %b", status, value[15:10]));
        if (code4 != codes_before[4]) fail("code4 not restored after its time-out with data");

        $display("mazvote_logic_failures = %0d", failures);
        if (failures != 0) $fatal(1, "mazvote_logic testbench failed");
        $finish;
    end

endmodule
