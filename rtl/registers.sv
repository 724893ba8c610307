// Register block

module registers (
    input  logic            clk,
    input  logic            reset_n,

    // Register port
    input  logic [4:0]      address,
    input  logic [15:0]     write_data,
    input  logic            write_enable,
    output logic [15:0]     read_data,

    // Control
    output logic            mode,
    output logic            input_unmodulated,
    output logic            data_on,
    output logic            sequencer_start,
    output logic            scan_start,
    output logic            counter_clear,
    output logic            checker_rearm,

    // Codes and selects
    output logic [5:0][6:0] codes,
    output logic [1:0]      sel_even,
    output logic [1:0]      sel_odd,
    input  logic            engine_busy,
    input  logic            engine_code_write,
    input  logic [2:0]      engine_code_index,
    input  logic [6:0]      engine_code_value,
    input  logic            engine_select_write,
    input  logic [1:0]      engine_sel_even,
    input  logic [1:0]      engine_sel_odd,

    // Scan configuration
    output logic [1:0]      scan_sub_receiver,
    output logic            scan_parity,
    output logic [6:0]      scan_start_code,
    output logic [6:0]      scan_end_code,
    output logic [15:0]     scan_dwell_words,
    output logic [6:0]      scan_probe_code,

    // Checker, calibration and time-out settings
    output logic [7:0]      lock_words,
    output logic [7:0]      error_limit,
    output logic [7:0]      drop_words,
    output logic [15:0]     cal_words,
    output logic [15:0]     timeout_bias,
    output logic [15:0]     timeout_unmodulated,
    output logic [15:0]     timeout_sampler,
    output logic [15:0]     timeout_data_on,
    output logic [15:0]     timeout_lock,

    // Status
    input  logic            cal_done,
    input  logic            locked,
    input  logic [4:0]      step_timeouts,
    input  logic [5:0]      sampler_timeouts,
    input  logic [5:0]      sampler_modulated,
    input  logic [2:0]      sequencer_step,
    input  logic [2:0]      cal_sampler,
    input  logic            scan_busy,
    input  logic            scan_done,
    input  logic            scan_refused,
    input  logic            scan_beyond_start,
    input  logic            scan_beyond_end,
    input  logic            scan_found,
    input  logic [6:0]      scan_first_code,
    input  logic [6:0]      scan_last_code,
    input  logic [15:0]     scan_probe_errors,
    input  logic            scan_probe_seen,
    input  logic [31:0]     error_total,
    input  logic [31:0]     word_total
);

    // Addresses
    localparam logic [4:0] ADDRESS_CONTROL       = 5'h00;
    localparam logic [4:0] ADDRESS_STATUS        = 5'h01;
    localparam logic [4:0] ADDRESS_ENGINE_STATUS = 5'h02;
    localparam logic [4:0] ADDRESS_CODE0         = 5'h03;
    localparam logic [4:0] ADDRESS_CODE5         = 5'h08;
    localparam logic [4:0] ADDRESS_SELECT        = 5'h09;
    localparam logic [4:0] ADDRESS_SCAN_SELECT   = 5'h0A;
    localparam logic [4:0] ADDRESS_SCAN_CODES    = 5'h0B;
    localparam logic [4:0] ADDRESS_SCAN_DWELL    = 5'h0C;
    localparam logic [4:0] ADDRESS_SCAN_PROBE    = 5'h0D;
    localparam logic [4:0] ADDRESS_SCAN_RESULT   = 5'h0E;
    localparam logic [4:0] ADDRESS_SCAN_ERRORS   = 5'h0F;
    localparam logic [4:0] ADDRESS_CHECKER_LOCK  = 5'h10;
    localparam logic [4:0] ADDRESS_CHECKER_DROP  = 5'h11;
    localparam logic [4:0] ADDRESS_CAL_WORDS     = 5'h12;
    localparam logic [4:0] ADDRESS_TIMEOUT_BIAS  = 5'h13;
    localparam logic [4:0] ADDRESS_TIMEOUT_UNMOD = 5'h14;
    localparam logic [4:0] ADDRESS_TIMEOUT_CAL   = 5'h15;
    localparam logic [4:0] ADDRESS_TIMEOUT_DATA  = 5'h16;
    localparam logic [4:0] ADDRESS_TIMEOUT_LOCK  = 5'h17;
    localparam logic [4:0] ADDRESS_ERRORS_LOW    = 5'h18;
    localparam logic [4:0] ADDRESS_ERRORS_HIGH   = 5'h19;
    localparam logic [4:0] ADDRESS_WORDS_LOW     = 5'h1A;
    localparam logic [4:0] ADDRESS_WORDS_HIGH    = 5'h1B;

    // Control bits
    localparam int BIT_MODE              = 0;
    localparam int BIT_UNMODULATED       = 1;
    localparam int BIT_DATA_ON           = 2;
    localparam int BIT_SEQUENCER_START   = 3;
    localparam int BIT_SCAN_START        = 4;
    localparam int BIT_COUNTER_CLEAR     = 5;
    localparam int BIT_COUNTER_CAPTURE   = 6;
    localparam int BIT_REARM             = 7;

    localparam logic [6:0] CODE_ZERO = 7'd64;

    logic        control_write;
    logic        counter_capture;
    logic [31:0] error_snapshot;
    logic [31:0] word_snapshot;
    logic [15:0] status;
    logic [15:0] engine_status;

    assign control_write = write_enable && address == ADDRESS_CONTROL;

    // Control bits and pulses
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode              <= 1'b0;
            input_unmodulated <= 1'b0;
            data_on           <= 1'b0;
            sequencer_start   <= 1'b0;
            scan_start        <= 1'b0;
            counter_clear     <= 1'b0;
            counter_capture   <= 1'b0;
            checker_rearm     <= 1'b0;
        end else begin
            sequencer_start <= control_write && write_data[BIT_SEQUENCER_START];
            scan_start      <= control_write && write_data[BIT_SCAN_START];
            counter_clear   <= control_write && write_data[BIT_COUNTER_CLEAR];
            counter_capture <= control_write && write_data[BIT_COUNTER_CAPTURE];
            checker_rearm   <= control_write
                            && (write_data[BIT_REARM] || write_data[BIT_MODE] != mode);
            if (control_write) begin
                mode              <= write_data[BIT_MODE];
                input_unmodulated <= write_data[BIT_UNMODULATED];
                data_on           <= write_data[BIT_DATA_ON];
            end
        end
    end

    // Codes, engine writes first
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            codes <= {6{CODE_ZERO}};
        end else if (engine_code_write) begin
            codes[engine_code_index] <= engine_code_value;
        end else if (write_enable && !engine_busy
                     && address >= ADDRESS_CODE0 && address <= ADDRESS_CODE5) begin
            codes[3'(address - ADDRESS_CODE0)] <= write_data[6:0];
        end
    end

    // Voter selects, engine writes first
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sel_even <= 2'd0;
            sel_odd  <= 2'd0;
        end else if (engine_select_write) begin
            sel_even <= engine_sel_even;
            sel_odd  <= engine_sel_odd;
        end else if (write_enable && !engine_busy && address == ADDRESS_SELECT) begin
            sel_even <= write_data[1:0];
            sel_odd  <= write_data[3:2];
        end
    end

    // Settings
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            scan_sub_receiver   <= 2'd0;
            scan_parity         <= 1'b0;
            scan_start_code     <= 7'd0;
            scan_end_code       <= 7'd127;
            scan_dwell_words    <= 16'd256;
            scan_probe_code     <= CODE_ZERO;
            lock_words          <= 8'd16;
            error_limit         <= 8'd16;
            drop_words          <= 8'd4;
            cal_words           <= 16'd64;
            timeout_bias        <= 16'd1250;
            timeout_unmodulated <= 16'hFFFF;
            timeout_sampler     <= 16'd16384;
            timeout_data_on     <= 16'hFFFF;
            timeout_lock        <= 16'd1024;
        end else if (write_enable) begin
            case (address)
                ADDRESS_SCAN_SELECT: begin
                    scan_sub_receiver <= write_data[1:0];
                    scan_parity       <= write_data[2];
                end
                ADDRESS_SCAN_CODES: begin
                    scan_start_code <= write_data[6:0];
                    scan_end_code   <= write_data[14:8];
                end
                ADDRESS_SCAN_DWELL:    scan_dwell_words    <= write_data;
                ADDRESS_SCAN_PROBE:    scan_probe_code     <= write_data[6:0];
                ADDRESS_CHECKER_LOCK:  lock_words          <= write_data[7:0];
                ADDRESS_CHECKER_DROP: begin
                    error_limit <= write_data[7:0];
                    drop_words  <= write_data[15:8];
                end
                ADDRESS_CAL_WORDS:     cal_words           <= write_data;
                ADDRESS_TIMEOUT_BIAS:  timeout_bias        <= write_data;
                ADDRESS_TIMEOUT_UNMOD: timeout_unmodulated <= write_data;
                ADDRESS_TIMEOUT_CAL:   timeout_sampler     <= write_data;
                ADDRESS_TIMEOUT_DATA:  timeout_data_on     <= write_data;
                ADDRESS_TIMEOUT_LOCK:  timeout_lock        <= write_data;
                default: ;
            endcase
        end
    end

    // Capture both counters together
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            error_snapshot <= '0;
            word_snapshot  <= '0;
        end else if (counter_capture) begin
            error_snapshot <= error_total;
            word_snapshot  <= word_total;
        end
    end

    // Assemble status words
    assign status = {scan_beyond_start || scan_beyond_end, scan_done,
                     sampler_timeouts, step_timeouts,
                     |sampler_modulated, locked, cal_done};
    assign engine_status = {sampler_modulated, scan_beyond_end, scan_beyond_start,
                            scan_refused, scan_busy, cal_sampler, sequencer_step};

    // Read back one clock after the address
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            read_data <= '0;
        end else begin
            case (address)
                ADDRESS_CONTROL:       read_data <= {13'd0, data_on, input_unmodulated, mode};
                ADDRESS_STATUS:        read_data <= status;
                ADDRESS_ENGINE_STATUS: read_data <= engine_status;
                ADDRESS_SELECT:        read_data <= {12'd0, sel_odd, sel_even};
                ADDRESS_SCAN_SELECT:   read_data <= {13'd0, scan_parity, scan_sub_receiver};
                ADDRESS_SCAN_CODES:    read_data <= {1'b0, scan_end_code, 1'b0, scan_start_code};
                ADDRESS_SCAN_DWELL:    read_data <= scan_dwell_words;
                ADDRESS_SCAN_PROBE:    read_data <= {scan_probe_seen, 8'd0, scan_probe_code};
                ADDRESS_SCAN_RESULT:   read_data <= {scan_found, scan_last_code, 1'b0, scan_first_code};
                ADDRESS_SCAN_ERRORS:   read_data <= scan_probe_errors;
                ADDRESS_CHECKER_LOCK:  read_data <= {8'd0, lock_words};
                ADDRESS_CHECKER_DROP:  read_data <= {drop_words, error_limit};
                ADDRESS_CAL_WORDS:     read_data <= cal_words;
                ADDRESS_TIMEOUT_BIAS:  read_data <= timeout_bias;
                ADDRESS_TIMEOUT_UNMOD: read_data <= timeout_unmodulated;
                ADDRESS_TIMEOUT_CAL:   read_data <= timeout_sampler;
                ADDRESS_TIMEOUT_DATA:  read_data <= timeout_data_on;
                ADDRESS_TIMEOUT_LOCK:  read_data <= timeout_lock;
                ADDRESS_ERRORS_LOW:    read_data <= error_snapshot[15:0];
                ADDRESS_ERRORS_HIGH:   read_data <= error_snapshot[31:16];
                ADDRESS_WORDS_LOW:     read_data <= word_snapshot[15:0];
                ADDRESS_WORDS_HIGH:    read_data <= word_snapshot[31:16];
                default: begin
                    if (address >= ADDRESS_CODE0 && address <= ADDRESS_CODE5)
                        read_data <= {9'd0, codes[3'(address - ADDRESS_CODE0)]};
                    else
                        read_data <= '0;
                end
            endcase
        end
    end

endmodule
