// Margin scan testbench

module margin_scan_tb;

    logic            clk = 1'b0;
    logic            reset_n;
    logic            start;
    logic [1:0]      sub_receiver;
    logic            parity;
    logic [6:0]      start_code;
    logic [6:0]      end_code;
    logic [15:0]     dwell_words;
    logic [6:0]      probe_code;
    logic            locked;
    logic [7:0]      word_errors;
    logic            word_checked;
    logic [5:0][6:0] codes;
    logic [1:0]      sel_even;
    logic [1:0]      sel_odd;
    logic            code_write;
    logic [2:0]      code_index;
    logic [6:0]      code_value;
    logic            select_write;
    logic [1:0]      scan_sel_even;
    logic [1:0]      scan_sel_odd;
    logic            busy;
    logic            hold;
    logic            done;
    logic            refused;
    logic            found;
    logic [6:0]      first_code;
    logic [6:0]      last_code;
    logic            beyond_start;
    logic            beyond_end;
    logic [15:0]     probe_errors;
    logic            probe_seen;

    // Eye of the stand-in checker, in codes of the scanned sampler
    integer          low_edge;
    integer          high_edge;
    integer          errors_outside;
    integer          scanned;
    logic [6:0]      code_line [4];

    integer          failures;
    logic            hold_dropped;
    logic [1:0]      seen_sel_even;
    logic [1:0]      seen_sel_odd;

    always #4 clk = ~clk;

    margin_scan dut (
        .clk          (clk),
        .reset_n      (reset_n),
        .start        (start),
        .sub_receiver (sub_receiver),
        .parity       (parity),
        .start_code   (start_code),
        .end_code     (end_code),
        .dwell_words  (dwell_words),
        .probe_code   (probe_code),
        .locked       (locked),
        .word_errors  (word_errors),
        .word_checked (word_checked),
        .codes        (codes),
        .code_write   (code_write),
        .code_index   (code_index),
        .code_value   (code_value),
        .select_write (select_write),
        .sel_even     (scan_sel_even),
        .sel_odd      (scan_sel_odd),
        .busy         (busy),
        .hold         (hold),
        .done         (done),
        .refused      (refused),
        .found        (found),
        .first_code   (first_code),
        .last_code    (last_code),
        .beyond_start (beyond_start),
        .beyond_end   (beyond_end),
        .probe_errors (probe_errors),
        .probe_seen   (probe_seen)
    );

    // Hold the codes and selects as the register block does
    always @(posedge clk) begin
        if (code_write) codes[code_index] <= code_value;
        if (select_write) begin
            sel_even <= scan_sel_even;
            sel_odd  <= scan_sel_odd;
        end
    end

    // Count errors four words after the code, as the lane and checker do
    always @(posedge clk) begin
        integer delayed;
        code_line[0] <= codes[scanned];
        for (integer i = 1; i < 4; i++) code_line[i] <= code_line[i-1];
        delayed = integer'(code_line[3]);
        word_checked <= locked;
        if (delayed < low_edge)       word_errors <= 8'(errors_outside * (low_edge - delayed));
        else if (delayed > high_edge) word_errors <= 8'(errors_outside * (delayed - high_edge));
        else                          word_errors <= 8'd0;
        if (busy && !hold) hold_dropped <= 1'b1;
    end

    task automatic fail(input string message);
        failures = failures + 1;
        $display("  FAIL %s", message);
    endtask

    // Start a scan and wait for it to end
    task automatic run_scan(input integer sub, input integer odd, input integer from_code, input integer to_code);
        integer cycles;
        sub_receiver = 2'(sub);
        parity       = 1'(odd);
        start_code   = 7'(from_code);
        end_code     = 7'(to_code);
        scanned      = 2 * sub + odd;
        hold_dropped = 1'b0;
        @(posedge clk);
        #1;
        start = 1'b1;
        @(posedge clk);
        #1;
        start  = 1'b0;
        cycles = 0;
        while (busy && cycles < 100000) begin
            @(posedge clk);
            #1;
            cycles = cycles + 1;
            if (cycles == 100) begin
                seen_sel_even = sel_even;
                seen_sel_odd  = sel_odd;
            end
        end
        repeat (2) @(posedge clk);
        #1;
    endtask

    task automatic expect_result(input string name, input logic expect_found, input integer first,
                                 input integer last, input logic start_free, input logic end_free);
        $display("  %s: found %0d, first %0d, last %0d, beyond %0d/%0d, probe %0d (%0d), refused %0d",
                 name, found, first_code, last_code, beyond_start, beyond_end, probe_errors, probe_seen, refused);
        if (!done || refused) fail($sformatf("%s: done %0d refused %0d", name, done, refused));
        if (found != expect_found) fail($sformatf("%s: found %0d", name, found));
        if (expect_found && (first_code != 7'(first) || last_code != 7'(last)))
            fail($sformatf("%s: edges %0d and %0d, expected %0d and %0d", name, first_code, last_code, first, last));
        if (beyond_start != start_free || beyond_end != end_free)
            fail($sformatf("%s: beyond reach %0d/%0d, expected %0d/%0d", name, beyond_start, beyond_end, start_free, end_free));
        if (hold_dropped) fail($sformatf("%s: hold dropped while busy", name));
        if (hold) fail($sformatf("%s: hold left on", name));
    endtask

    initial begin
        logic [5:0][6:0] codes_before;

        failures       = 0;
        reset_n        = 1'b0;
        start          = 1'b0;
        sub_receiver   = '0;
        parity         = 1'b0;
        start_code     = '0;
        end_code       = 7'd127;
        dwell_words    = 16'd16;
        probe_code     = 7'd25;
        locked         = 1'b1;
        codes          = {7'd61, 7'd62, 7'd63, 7'd64, 7'd65, 7'd66};
        sel_even       = 2'd0;
        sel_odd        = 2'd0;
        low_edge       = 30;
        high_edge      = 90;
        errors_outside = 1;
        scanned        = 0;
        for (integer i = 0; i < 4; i++) code_line[i] = 7'd64;
        repeat (3) @(posedge clk);
        #1;
        reset_n = 1'b1;

        // Scan B odd upward across the whole range
        $display("case scan_up");
        codes_before = codes;
        run_scan(1, 1, 0, 127);
        expect_result("B odd 0 to 127", 1'b1, 30, 90, 1'b0, 1'b0);
        if (probe_errors != 16'd80 || !probe_seen) fail($sformatf("probe errors %0d, expected 80", probe_errors));
        if (codes != codes_before) fail("codes not restored");
        if (seen_sel_even != 2'd0 || seen_sel_odd != 2'd2)
            fail($sformatf("selects %0d/%0d during the scan, expected 0/2", seen_sel_even, seen_sel_odd));
        if (sel_even != 2'd0 || sel_odd != 2'd0) fail("selects not back to voting");

        // Scan A even downward
        $display("case scan_down");
        run_scan(0, 0, 100, 10);
        expect_result("A even 100 to 10", 1'b1, 90, 30, 1'b0, 1'b0);
        if (seen_sel_even != 2'd1 || seen_sel_odd != 2'd0) fail("selects wrong for A even");
        if (codes != codes_before) fail("codes not restored");

        // Flag an error-free end as beyond reach
        $display("case beyond_reach");
        run_scan(2, 0, 40, 80);
        expect_result("C even 40 to 80", 1'b1, 40, 80, 1'b1, 1'b1);
        run_scan(2, 1, 50, 127);
        expect_result("C odd 50 to 127", 1'b1, 50, 90, 1'b1, 1'b0);
        run_scan(2, 1, 110, 127);
        expect_result("C odd 110 to 127", 1'b0, 0, 0, 1'b0, 1'b0);

        // Saturate the probe count
        $display("case probe_saturates");
        errors_outside = 100;
        dwell_words    = 16'd1000;
        run_scan(0, 1, 20, 26);
        expect_result("A odd 20 to 26", 1'b0, 0, 0, 1'b0, 1'b0);
        if (probe_errors != 16'hFFFF) fail($sformatf("probe errors %0d, expected 65535", probe_errors));
        errors_outside = 1;
        dwell_words    = 16'd16;

        // Refuse without lock or with no such sub-receiver
        $display("case refused");
        locked = 1'b0;
        run_scan(1, 0, 0, 127);
        if (!done || !refused || codes != codes_before) fail("scan without lock not refused");
        locked = 1'b1;
        run_scan(3, 0, 0, 127);
        if (!done || !refused || codes != codes_before) fail("scan of sub-receiver 3 not refused");

        // Give up when lock goes during the scan
        $display("case lock_lost");
        fork
            run_scan(1, 0, 0, 127);
            begin
                repeat (300) @(posedge clk);
                #1;
                locked = 1'b0;
            end
        join
        locked = 1'b1;
        $display("  lock lost: done %0d, refused %0d", done, refused);
        if (!done || !refused || codes != codes_before || sel_even != 2'd0) fail("lost lock not handled");

        $display("margin_scan_failures = %0d", failures);
        if (failures != 0) $fatal(1, "margin_scan testbench failed");
        $finish;
    end

endmodule
