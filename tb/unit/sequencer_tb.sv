// Start-up sequencer testbench

module sequencer_tb;

    logic        clk = 1'b0;
    logic        reset_n;
    logic        start;
    logic        bias_ok;
    logic        input_unmodulated;
    logic        data_on;
    logic        locked;
    logic [15:0] timeout_bias;
    logic [15:0] timeout_unmodulated;
    logic [15:0] timeout_data_on;
    logic [15:0] timeout_lock;
    logic        cal_start;
    logic [2:0]  cal_sampler;
    logic        cal_finished;
    logic        cal_timed_out;
    logic        cal_modulated;
    logic        checker_rearm;
    logic        busy;
    logic [2:0]  step;
    logic        cal_done;
    logic [4:0]  step_timeouts;
    logic [5:0]  sampler_timeouts;
    logic [5:0]  sampler_modulated;

    // Stand-in calibration and checker
    logic [5:0]  plan_timeouts;
    logic [5:0]  plan_modulated;
    logic        lock_allowed;
    integer      cal_order [6];
    integer      cals_started;
    integer      rearms;
    integer      lock_count;
    logic        fresh_lock;

    integer      failures;

    always #4 clk = ~clk;

    sequencer dut (
        .clk                 (clk),
        .reset_n             (reset_n),
        .start               (start),
        .bias_ok             (bias_ok),
        .input_unmodulated   (input_unmodulated),
        .data_on             (data_on),
        .locked              (locked),
        .timeout_bias        (timeout_bias),
        .timeout_unmodulated (timeout_unmodulated),
        .timeout_data_on     (timeout_data_on),
        .timeout_lock        (timeout_lock),
        .cal_start           (cal_start),
        .cal_sampler         (cal_sampler),
        .cal_finished        (cal_finished),
        .cal_timed_out       (cal_timed_out),
        .cal_modulated       (cal_modulated),
        .checker_rearm       (checker_rearm),
        .busy                (busy),
        .step                (step),
        .cal_done            (cal_done),
        .step_timeouts       (step_timeouts),
        .sampler_timeouts    (sampler_timeouts),
        .sampler_modulated   (sampler_modulated)
    );

    // Finish each calibration 40 words after its start
    always @(posedge clk) begin
        integer countdown;
        integer index;
        cal_finished <= 1'b0;
        if (cal_start) begin
            if (cals_started < 6) cal_order[cals_started] = cal_sampler;
            cals_started = cals_started + 1;
            index        = cal_sampler;
            countdown    = 40;
        end else if (countdown > 0) begin
            countdown = countdown - 1;
            if (countdown == 0) begin
                cal_finished  <= 1'b1;
                cal_timed_out <= plan_timeouts[index];
                cal_modulated <= plan_modulated[index];
            end
        end
    end

    // Clear lock on a rearm and lock 20 words later
    always @(posedge clk) begin
        if (checker_rearm) begin
            rearms     = rearms + 1;
            locked     <= 1'b0;
            fresh_lock = 1'b0;
            lock_count = 20;
        end else if (lock_count > 0) begin
            lock_count = lock_count - 1;
            if (lock_count == 0 && lock_allowed) begin
                locked     <= 1'b1;
                fresh_lock = 1'b1;
            end
        end
    end

    task automatic fail(input string message);
        failures = failures + 1;
        $display("  FAIL %s", message);
    endtask

    task automatic pulse_start();
        @(posedge clk);
        #1;
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
    endtask

    // Wait for the sequence to end and count the words
    task automatic wait_idle(output integer words);
        words = 0;
        while (busy && words < 10000) begin
            @(posedge clk);
            #1;
            words = words + 1;
        end
    endtask

    task automatic expect_flags(input string name, input logic [4:0] steps, input logic done);
        $display("  %s: steps %b, cal_done %0d, samplers timed out %b, modulated %b",
                 name, step_timeouts, cal_done, sampler_timeouts, sampler_modulated);
        if (step_timeouts != steps) fail($sformatf("%s: step flags %b, expected %b", name, step_timeouts, steps));
        if (cal_done != done) fail($sformatf("%s: cal_done %0d", name, cal_done));
        if (busy || step != 3'd0) fail($sformatf("%s: still busy in step %0d", name, step));
    endtask

    initial begin
        integer words;

        failures            = 0;
        reset_n             = 1'b0;
        start               = 1'b0;
        bias_ok             = 1'b0;
        input_unmodulated   = 1'b0;
        data_on             = 1'b0;
        locked              = 1'b0;
        timeout_bias        = 16'd100;
        timeout_unmodulated = 16'd100;
        timeout_data_on     = 16'd100;
        timeout_lock        = 16'd100;
        cal_finished        = 1'b0;
        cal_timed_out       = 1'b0;
        cal_modulated       = 1'b0;
        plan_timeouts       = 6'b010000;
        plan_modulated      = 6'b000010;
        lock_allowed        = 1'b1;
        cals_started        = 0;
        rearms              = 0;
        lock_count          = 0;
        fresh_lock          = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        reset_n = 1'b1;

        // Run every step in order, with a stale lock before data_on
        $display("case full_sequence");
        locked = 1'b1;
        fork
            pulse_start();
            begin
                repeat (20) @(posedge clk);
                #1;
                if (step != 3'd1) fail($sformatf("step %0d while waiting for bias", step));
                bias_ok = 1'b1;
                repeat (30) @(posedge clk);
                #1;
                if (step != 3'd2 || cals_started != 0) fail("calibration began before input_unmodulated");
                input_unmodulated = 1'b1;
                words = 0;
                while (step != 3'd4 && words < 1000) begin
                    @(posedge clk);
                    #1;
                    words = words + 1;
                end
                if (words < 6 * 41 || !cal_done) fail($sformatf("calibration ended after %0d words", words));
                repeat (30) @(posedge clk);
                #1;
                data_on = 1'b1;
            end
        join
        wait_idle(words);
        expect_flags("full sequence", 5'b00100, 1'b1);
        if (cals_started != 6) fail($sformatf("%0d calibrations started", cals_started));
        for (integer s = 0; s < 6; s++)
            if (cal_order[s] != s) fail($sformatf("calibration %0d was sampler %0d", s, cal_order[s]));
        if (sampler_timeouts != 6'b010000 || sampler_modulated != 6'b000010) fail("sampler flags wrong");
        if (rearms != 1 || !fresh_lock) fail($sformatf("rearms %0d, ended on a fresh lock %0d", rearms, fresh_lock));

        // Time out waiting for bias
        $display("case bias_timeout");
        bias_ok = 1'b0;
        cals_started = 0;
        pulse_start();
        wait_idle(words);
        expect_flags("bias", 5'b00001, 1'b0);
        if (words < 99 || words > 102) fail($sformatf("bias time-out after %0d words", words));
        if (cals_started != 0) fail("calibration began without bias");

        // Time out waiting for input_unmodulated
        $display("case unmodulated_timeout");
        bias_ok           = 1'b1;
        input_unmodulated = 1'b0;
        timeout_unmodulated = 16'd300;
        pulse_start();
        wait_idle(words);
        expect_flags("input_unmodulated", 5'b00010, 1'b0);
        if (words < 299 || words > 303) fail($sformatf("time-out after %0d words", words));

        // Time out waiting for data_on
        $display("case data_on_timeout");
        input_unmodulated = 1'b1;
        data_on           = 1'b0;
        plan_timeouts     = '0;
        plan_modulated    = '0;
        pulse_start();
        wait_idle(words);
        expect_flags("data_on", 5'b01000, 1'b1);

        // Time out waiting for lock
        $display("case lock_timeout");
        data_on      = 1'b1;
        lock_allowed = 1'b0;
        pulse_start();
        repeat (5) @(posedge clk);
        #1;
        if (step_timeouts != 5'b0 || cal_done) fail("flags not cleared by a new start");
        pulse_start();
        wait_idle(words);
        expect_flags("lock", 5'b10000, 1'b1);

        $display("sequencer_failures = %0d", failures);
        if (failures != 0) $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule
