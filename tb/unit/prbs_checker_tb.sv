// PRBS checker testbench

module prbs_checker_tb;

    logic         clk = 1'b0;
    logic         reset_n;
    logic [127:0] word;
    logic         mode;
    logic         rearm;
    logic         hold;
    logic [7:0]   lock_words;
    logic [7:0]   error_limit;
    logic [7:0]   drop_words;
    logic         counter_clear;
    logic         locked;
    logic [7:0]   word_errors;
    logic         word_checked;
    logic [31:0]  error_total;
    logic [31:0]  word_total;

    // Serial generator
    logic [30:0]  history;
    integer       pattern_length;
    logic         zero_stream;
    logic [127:0] next_flips;

    // Expected error counts, two clocks behind the word
    integer       sent_flips;
    integer       flips_stage1;
    integer       flips_stage2;
    logic         check_counts;
    integer       count_checks;
    integer       failures;

    always #4 clk = ~clk;

    prbs_checker dut (
        .clk           (clk),
        .reset_n       (reset_n),
        .word          (word),
        .mode          (mode),
        .rearm         (rearm),
        .hold          (hold),
        .lock_words    (lock_words),
        .error_limit   (error_limit),
        .drop_words    (drop_words),
        .counter_clear (counter_clear),
        .locked        (locked),
        .word_errors   (word_errors),
        .word_checked  (word_checked),
        .error_total   (error_total),
        .word_total    (word_total)
    );

    task automatic fail(input string message);
        failures = failures + 1;
        $display("  FAIL %s", message);
    endtask

    // Step one bit, with the oldest kept bit in history[0]
    task automatic next_bit(output logic value);
        if (pattern_length == 7) begin
            value   = history[0] ^ history[1];
            history = {24'b0, value, history[6:1]};
        end else begin
            value   = history[0] ^ history[3];
            history = {value, history[30:1]};
        end
    endtask

    // Step a whole word, several bits at a time
    task automatic next_word(output logic [127:0] serial_word);
        logic [191:0] extended;
        if (pattern_length == 7) begin
            extended = {185'b0, history[6:0]};
            for (integer start = 0; start < 128; start += 6)
                extended[start + 7 +: 6] = extended[start +: 6] ^ extended[start + 1 +: 6];
            serial_word = extended[134:7];
            history     = {24'b0, extended[134:128]};
        end else begin
            extended = {161'b0, history};
            for (integer start = 0; start < 128; start += 28)
                extended[start + 31 +: 28] = extended[start +: 28] ^ extended[start + 3 +: 28];
            serial_word = extended[158:31];
            history     = extended[158:128];
        end
    endtask

    task automatic restart(input integer length, input integer offset);
        logic         discard;
        logic [127:0] skipped;
        pattern_length = length;
        history        = (length == 7) ? 31'h7F : '1;
        for (integer i = 0; i < offset / 128; i++) next_word(skipped);
        for (integer i = 0; i < offset % 128; i++) next_bit(discard);
    endtask

    // Drive a new word at every falling edge
    always @(negedge clk) begin
        logic [127:0] serial_word;
        next_word(serial_word);
        if (zero_stream) serial_word = '0;
        word       = serial_word ^ next_flips;
        sent_flips = $countones(next_flips);
        next_flips = '0;
    end

    // Flip bits in the next word and wait for its capture
    task automatic send(input logic [127:0] flips);
        next_flips = flips;
        @(posedge clk);
        #1;
    endtask

    task automatic send_clean(input integer count);
        for (integer i = 0; i < count; i++) send('0);
    endtask

    // Flip k distinct bits spread over the word
    function automatic logic [127:0] spread_flips(input integer k);
        logic [127:0] flips;
        flips = '0;
        for (integer n = 0; n < k; n++) flips[(n * 37 + 5) % 128] = 1'b1;
        return flips;
    endfunction

    task automatic reset_checker(input logic new_mode);
        reset_n = 1'b0;
        mode    = new_mode;
        send('0);
        reset_n = 1'b1;
    endtask

    task automatic pulse_rearm();
        rearm = 1'b1;
        send('0);
        rearm = 1'b0;
    endtask

    // Compare every checked count with the flips sent
    always @(posedge clk) begin
        flips_stage1 <= sent_flips;
        flips_stage2 <= flips_stage1;
    end

    always @(negedge clk) begin
        if (check_counts && word_checked) begin
            count_checks = count_checks + 1;
            if (word_errors != flips_stage2)
                fail($sformatf("word_errors %0d, expected %0d", word_errors, flips_stage2));
        end
    end

    // Lock within the lock count plus three words of pipeline
    task automatic expect_lock(input string name, input integer words_needed, input logic exact);
        integer sent;
        sent = 0;
        while (!locked && sent < words_needed + 8) begin
            send('0);
            sent = sent + 1;
        end
        if (!locked)
            fail($sformatf("%s: no lock after %0d words", name, sent));
        else if (exact ? sent != words_needed : sent > words_needed)
            fail($sformatf("%s: lock after %0d words, expected %0d", name, sent, words_needed));
    endtask

    initial begin
        logic [127:0] serial_word;
        string        bits;
        integer       expected_total;
        integer       words_before;
        integer       never_locked;

        failures       = 0;
        count_checks   = 0;
        check_counts   = 1'b0;
        zero_stream    = 1'b0;
        next_flips     = '0;
        sent_flips     = 0;
        pattern_length = 7;
        history        = '1;
        reset_n        = 1'b0;
        word           = '0;
        mode           = 1'b0;
        rearm          = 1'b0;
        hold           = 1'b0;
        lock_words     = 8'd16;
        error_limit    = 8'd16;
        drop_words     = 8'd4;
        counter_clear  = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        reset_n = 1'b1;

        // Check the generators against the project's sequences
        $display("case generator_known_answer");
        restart(7, 0);
        bits = "";
        for (integer i = 0; i < 21; i++) begin
            next_bit(serial_word[0]);
            bits = {bits, serial_word[0] ? "1" : "0"};
        end
        if (bits != "000000100000110000101") fail($sformatf("PRBS7 starts %s", bits));
        restart(31, 0);
        bits = "";
        for (integer i = 0; i < 40; i++) begin
            next_bit(serial_word[0]);
            bits = {bits, serial_word[0] ? "1" : "0"};
        end
        if (bits != "0000000000000000000000000000111000000000") fail($sformatf("PRBS31 starts %s", bits));

        // Lock PRBS7 from every bit offset of the word
        $display("case prbs7_every_offset");
        for (integer offset = 0; offset < 128; offset++) begin
            reset_checker(1'b0);
            restart(7, offset);
            expect_lock($sformatf("PRBS7 offset %0d", offset), 19, 1'b1);
            send_clean(20);
            if (!locked || error_total != 0 || word_total != 20)
                fail($sformatf("PRBS7 offset %0d: locked %0d, errors %0d, words %0d",
                               offset, locked, error_total, word_total));
        end

        // Lock after a shorter programmed count
        $display("case lock_count");
        lock_words = 8'd5;
        reset_checker(1'b0);
        restart(7, 3);
        expect_lock("PRBS7 five words", 8, 1'b1);
        lock_words = 8'd16;

        // Lock PRBS31 from a few offsets
        $display("case prbs31_offsets");
        for (integer choice = 0; choice < 6; choice++) begin
            integer offset;
            offset = (choice == 0) ? 0 : (choice == 1) ? 1 : (choice == 2) ? 29 :
                     (choice == 3) ? 97 : (choice == 4) ? 127 : 1000003;
            reset_checker(1'b1);
            restart(31, offset);
            expect_lock($sformatf("PRBS31 offset %0d", offset), 19, 1'b1);
            send_clean(20);
            if (!locked || error_total != 0)
                fail($sformatf("PRBS31 offset %0d: locked %0d, errors %0d", offset, locked, error_total));
        end

        // Count k flipped bits in one word, both patterns
        $display("case error_count");
        error_limit = 8'd255;
        for (integer length_choice = 0; length_choice < 2; length_choice++) begin
            reset_checker(length_choice == 1);
            restart(length_choice == 1 ? 31 : 7, 11);
            expect_lock("error count lock", 19, 1'b1);
            check_counts   = 1'b1;
            expected_total = 0;
            words_before   = count_checks;
            for (integer choice = 0; choice < 8; choice++) begin
                integer k;
                k = (choice == 0) ? 1 : (choice == 1) ? 2 : (choice == 2) ? 3 : (choice == 3) ? 7 :
                    (choice == 4) ? 31 : (choice == 5) ? 64 : (choice == 6) ? 100 : 128;
                send(spread_flips(k));
                send_clean(3);
                expected_total = expected_total + k;
            end
            send_clean(3);
            if (error_total != expected_total)
                fail($sformatf("error total %0d, expected %0d", error_total, expected_total));
            if (count_checks - words_before != 35)
                fail($sformatf("%0d counts compared, expected 35", count_checks - words_before));
            check_counts = 1'b0;
        end
        error_limit = 8'd16;

        // Saturate the error counter
        $display("case error_counter_saturates");
        force dut.error_total = 32'hFFFF_FF80;
        release dut.error_total;
        send(spread_flips(100));
        send(spread_flips(100));
        send_clean(3);
        if (error_total != 32'hFFFF_FFFF) fail($sformatf("error total %h, expected saturation", error_total));
        counter_clear = 1'b1;
        send('0);
        counter_clear = 1'b0;
        send(spread_flips(3));
        send_clean(3);
        if (error_total != 3 || word_total != 4)
            fail($sformatf("after a clear: errors %0d, words %0d, expected 3 and 4", error_total, word_total));

        // Keep lock below the limit and drop it after the programmed run
        $display("case lock_drop");
        error_limit = 8'd10;
        drop_words  = 8'd3;
        reset_checker(1'b0);
        restart(7, 40);
        expect_lock("drop case lock", 19, 1'b1);
        repeat (2) send(spread_flips(11));
        send_clean(6);
        if (!locked) fail("lock dropped after two bad words of three");
        repeat (6) send(spread_flips(10));
        send_clean(6);
        if (!locked) fail("lock dropped at exactly the error limit");
        repeat (3) send(spread_flips(11));
        send_clean(1);
        if (!locked) fail("lock dropped before the third bad word was counted");
        send_clean(1);
        if (locked) fail("lock held after three bad words");
        expect_lock("relock", 19, 1'b0);

        // Hold lock through bad words
        $display("case hold");
        hold = 1'b1;
        repeat (10) send(spread_flips(64));
        send_clean(4);
        hold = 1'b0;
        send_clean(10);
        if (!locked) fail("lock dropped during hold");

        // Drop lock on a stream that stops, and never lock on zeros
        $display("case all_zero");
        zero_stream = 1'b1;
        send_clean(10);
        if (locked) fail("lock held on an all-zero stream");
        never_locked = 1;
        for (integer i = 0; i < 2000; i++) begin
            send('0);
            if (locked) never_locked = 0;
        end
        if (!never_locked) fail("locked on an all-zero stream");
        reset_checker(1'b1);
        for (integer i = 0; i < 2000; i++) begin
            send('0);
            if (locked) never_locked = 0;
        end
        if (!never_locked) fail("PRBS31 mode locked on an all-zero stream");
        zero_stream = 1'b0;
        error_limit = 8'd16;
        drop_words  = 8'd4;

        // Switch PRBS7 to PRBS31 without and with a rearm
        $display("case mode_change");
        reset_checker(1'b0);
        restart(7, 0);
        expect_lock("PRBS7 before change", 19, 1'b1);
        restart(31, 5);
        send_clean(40);
        if (locked) fail("PRBS7 lock held on a PRBS31 stream");
        mode = 1'b1;
        pulse_rearm();
        restart(31, 77);
        expect_lock("PRBS31 after rearm", 19, 1'b1);
        pulse_rearm();
        if (locked) fail("lock held through a rearm");
        if (error_total != 0 || word_total != 0) fail("counters not cleared by the rearm");

        $display("compared_counts = %0d", count_checks);
        $display("prbs_checker_failures = %0d", failures);
        if (failures != 0) $fatal(1, "prbs_checker testbench failed");
        $finish;
    end

endmodule
