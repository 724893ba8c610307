// Register block testbench

module registers_tb;

    logic            clk = 1'b0;
    logic            reset_n;
    logic [4:0]      address;
    logic [15:0]     write_data;
    logic            write_enable;
    logic [15:0]     read_data;
    logic            mode;
    logic            input_unmodulated;
    logic            data_on;
    logic            sequencer_start;
    logic            scan_start;
    logic            counter_clear;
    logic            checker_rearm;
    logic [5:0][6:0] codes;
    logic [1:0]      sel_even;
    logic [1:0]      sel_odd;
    logic            engine_busy;
    logic            engine_code_write;
    logic [2:0]      engine_code_index;
    logic [6:0]      engine_code_value;
    logic            engine_select_write;
    logic [1:0]      engine_sel_even;
    logic [1:0]      engine_sel_odd;
    logic [1:0]      scan_sub_receiver;
    logic            scan_parity;
    logic [6:0]      scan_start_code;
    logic [6:0]      scan_end_code;
    logic [15:0]     scan_dwell_words;
    logic [6:0]      scan_probe_code;
    logic [7:0]      lock_words;
    logic [7:0]      error_limit;
    logic [7:0]      drop_words;
    logic [15:0]     cal_words;
    logic [15:0]     timeout_bias;
    logic [15:0]     timeout_unmodulated;
    logic [15:0]     timeout_sampler;
    logic [15:0]     timeout_data_on;
    logic [15:0]     timeout_lock;
    logic            cal_done;
    logic            locked;
    logic [4:0]      step_timeouts;
    logic [5:0]      sampler_timeouts;
    logic [5:0]      sampler_modulated;
    logic [2:0]      sequencer_step;
    logic [2:0]      cal_sampler;
    logic            scan_busy;
    logic            scan_done;
    logic            scan_refused;
    logic            scan_beyond_start;
    logic            scan_beyond_end;
    logic            scan_found;
    logic [6:0]      scan_first_code;
    logic [6:0]      scan_last_code;
    logic [15:0]     scan_probe_errors;
    logic            scan_probe_seen;
    logic [31:0]     error_total;
    logic [31:0]     word_total;

    integer          failures;
    integer          pulses [4];

    always #4 clk = ~clk;

    registers dut (.*);

    // Count the control pulses
    always @(posedge clk) begin
        if (sequencer_start) pulses[0] = pulses[0] + 1;
        if (scan_start)      pulses[1] = pulses[1] + 1;
        if (counter_clear)   pulses[2] = pulses[2] + 1;
        if (checker_rearm)   pulses[3] = pulses[3] + 1;
    end

    task automatic fail(input string message);
        failures = failures + 1;
        $display("  FAIL %s", message);
    endtask

    task automatic write_register(input integer where, input logic [15:0] value);
        @(posedge clk);
        #1;
        address      = 5'(where);
        write_data   = value;
        write_enable = 1'b1;
        @(posedge clk);
        #1;
        write_enable = 1'b0;
    endtask

    task automatic read_register(input integer where, output logic [15:0] value);
        @(posedge clk);
        #1;
        address = 5'(where);
        @(posedge clk);
        #1;
        value = read_data;
    endtask

    task automatic expect_read(input string name, input integer where, input logic [15:0] expected);
        logic [15:0] value;
        read_register(where, value);
        if (value !== expected) fail($sformatf("%s at 0x%02h reads 0x%04h, expected 0x%04h", name, 5'(where), value, expected));
    endtask

    initial begin
        logic [15:0] reset_values [32];
        logic [15:0] writable [32];
        logic [15:0] value;

        failures            = 0;
        for (integer i = 0; i < 4; i++) pulses[i] = 0;
        reset_n             = 1'b0;
        address             = '0;
        write_data          = '0;
        write_enable        = 1'b0;
        engine_busy         = 1'b0;
        engine_code_write   = 1'b0;
        engine_code_index   = '0;
        engine_code_value   = '0;
        engine_select_write = 1'b0;
        engine_sel_even     = '0;
        engine_sel_odd      = '0;
        cal_done            = 1'b0;
        locked              = 1'b0;
        step_timeouts       = '0;
        sampler_timeouts    = '0;
        sampler_modulated   = '0;
        sequencer_step      = '0;
        cal_sampler         = '0;
        scan_busy           = 1'b0;
        scan_done           = 1'b0;
        scan_refused        = 1'b0;
        scan_beyond_start   = 1'b0;
        scan_beyond_end     = 1'b0;
        scan_found          = 1'b0;
        scan_first_code     = '0;
        scan_last_code      = '0;
        scan_probe_errors   = '0;
        scan_probe_seen     = 1'b0;
        error_total         = '0;
        word_total          = '0;

        // Reset values and writable bits of the map
        for (integer i = 0; i < 32; i++) begin
            reset_values[i] = 16'h0000;
            writable[i]     = 16'h0000;
        end
        writable[5'h00] = 16'h0007;
        for (integer i = 5'h03; i <= 5'h08; i++) begin
            reset_values[i] = 16'h0040;
            writable[i]     = 16'h007F;
        end
        writable[5'h09] = 16'h000F;
        writable[5'h0A] = 16'h0007;
        reset_values[5'h0B] = 16'h7F00;  writable[5'h0B] = 16'h7F7F;
        reset_values[5'h0C] = 16'h0100;  writable[5'h0C] = 16'hFFFF;
        reset_values[5'h0D] = 16'h0040;  writable[5'h0D] = 16'h007F;
        reset_values[5'h10] = 16'h0010;  writable[5'h10] = 16'h00FF;
        reset_values[5'h11] = 16'h0410;  writable[5'h11] = 16'hFFFF;
        reset_values[5'h12] = 16'h0040;  writable[5'h12] = 16'hFFFF;
        reset_values[5'h13] = 16'd1250;  writable[5'h13] = 16'hFFFF;
        reset_values[5'h14] = 16'hFFFF;  writable[5'h14] = 16'hFFFF;
        reset_values[5'h15] = 16'd16384; writable[5'h15] = 16'hFFFF;
        reset_values[5'h16] = 16'hFFFF;  writable[5'h16] = 16'hFFFF;
        reset_values[5'h17] = 16'd1024;  writable[5'h17] = 16'hFFFF;

        repeat (3) @(posedge clk);
        #1;
        reset_n = 1'b1;

        $display("case reset_values");
        for (integer i = 0; i < 32; i++) expect_read("reset value", i, reset_values[i]);

        // Write ones and a pattern to every address and read back the writable bits
        $display("case write_read");
        for (integer i = 0; i < 32; i++) begin
            if (i == 0) continue;
            write_register(i, 16'hFFFF);
            expect_read("all ones", i, (16'hFFFF & writable[i]) | (reset_values[i] & ~writable[i]));
            write_register(i, 16'h5A5A);
            expect_read("pattern", i, (16'h5A5A & writable[i]) | (reset_values[i] & ~writable[i]));
        end
        write_register(0, 16'h0007);
        expect_read("control", 0, 16'h0007);
        if (!mode || !input_unmodulated || !data_on) fail("control bits not driven");

        // Pulse each command bit for one clock
        $display("case pulses");
        for (integer i = 0; i < 4; i++) pulses[i] = 0;
        write_register(0, 16'h0007 | 16'h0008);
        write_register(0, 16'h0007 | 16'h0010);
        write_register(0, 16'h0007 | 16'h0020);
        write_register(0, 16'h0007);
        write_register(0, 16'h0006);
        write_register(0, 16'h0006 | 16'h0080);
        repeat (2) @(posedge clk);
        if (pulses[0] != 1 || pulses[1] != 1 || pulses[2] != 1 || pulses[3] != 2)
            fail($sformatf("pulses %0d %0d %0d %0d, expected 1 1 1 2", pulses[0], pulses[1], pulses[2], pulses[3]));
        expect_read("control after pulses", 0, 16'h0006);

        // Capture both counters at once
        $display("case counter_capture");
        error_total = 32'h1234_5678;
        word_total  = 32'h9ABC_DEF0;
        write_register(0, 16'h0040);
        @(posedge clk);
        #1;
        error_total = 32'hFFFF_FFFF;
        word_total  = 32'h0;
        expect_read("errors low", 5'h18, 16'h5678);
        expect_read("errors high", 5'h19, 16'h1234);
        expect_read("words low", 5'h1A, 16'hDEF0);
        expect_read("words high", 5'h1B, 16'h9ABC);

        // Ignore code and select writes while an engine runs, and take engine writes
        $display("case engine_ownership");
        write_register(5'h05, 16'd70);
        engine_busy = 1'b1;
        write_register(5'h05, 16'd10);
        write_register(5'h09, 16'h0005);
        expect_read("code2 while busy", 5'h05, 16'd70);
        expect_read("select while busy", 5'h09, 16'h000A);
        @(posedge clk);
        #1;
        engine_code_write   = 1'b1;
        engine_code_index   = 3'd4;
        engine_code_value   = 7'd99;
        engine_select_write = 1'b1;
        engine_sel_even     = 2'd3;
        engine_sel_odd      = 2'd0;
        @(posedge clk);
        #1;
        engine_code_write   = 1'b0;
        engine_select_write = 1'b0;
        engine_busy         = 1'b0;
        if (codes[4] != 7'd99 || sel_even != 2'd3 || sel_odd != 2'd0) fail("engine write not taken");
        expect_read("code4", 5'h07, 16'd99);

        // Place every status bit
        $display("case status_bits");
        cal_done = 1'b1;
        expect_read("cal_done", 5'h01, 16'h0001);
        cal_done = 1'b0;
        locked = 1'b1;
        expect_read("locked", 5'h01, 16'h0002);
        locked = 1'b0;
        sampler_modulated = 6'b100000;
        expect_read("input_modulated", 5'h01, 16'h0004);
        expect_read("modulated sampler 5", 5'h02, 16'h8000);
        sampler_modulated = '0;
        step_timeouts = 5'b00001;
        expect_read("bias time-out", 5'h01, 16'h0008);
        step_timeouts = 5'b10000;
        expect_read("lock time-out", 5'h01, 16'h0080);
        step_timeouts = '0;
        sampler_timeouts = 6'b000001;
        expect_read("sampler 0 time-out", 5'h01, 16'h0100);
        sampler_timeouts = 6'b100000;
        expect_read("sampler 5 time-out", 5'h01, 16'h2000);
        sampler_timeouts = '0;
        scan_done = 1'b1;
        expect_read("scan done", 5'h01, 16'h4000);
        scan_done = 1'b0;
        scan_beyond_end = 1'b1;
        expect_read("beyond reach", 5'h01, 16'h8000);
        expect_read("beyond reach at end", 5'h02, 16'h0200);
        scan_beyond_end = 1'b0;
        sequencer_step = 3'd5;
        cal_sampler    = 3'd2;
        scan_busy      = 1'b1;
        scan_refused   = 1'b1;
        expect_read("engine status", 5'h02, 16'h00D5);
        scan_found      = 1'b1;
        scan_first_code = 7'd33;
        scan_last_code  = 7'd95;
        expect_read("scan result", 5'h0E, {1'b1, 7'd95, 1'b0, 7'd33});

        $display("registers_failures = %0d", failures);
        if (failures != 0) $fatal(1, "registers testbench failed");
        $finish;
    end

endmodule
