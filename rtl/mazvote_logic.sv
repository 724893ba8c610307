// MAZVOTE logic top

module mazvote_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [127:0] word,
    input  logic         bias_ok,

    input  logic [4:0]   reg_address,
    input  logic [15:0]  reg_write_data,
    input  logic         reg_write_enable,
    output logic [15:0]  reg_read_data,

    output logic [6:0]   code0,
    output logic [6:0]   code1,
    output logic [6:0]   code2,
    output logic [6:0]   code3,
    output logic [6:0]   code4,
    output logic [6:0]   code5,
    output logic [1:0]   sel_even,
    output logic [1:0]   sel_odd
);

    logic         reset_n;
    logic         bias_ok_sync;
    logic [127:0] word_captured;

    // Register outputs
    logic            mode;
    logic            input_unmodulated;
    logic            data_on;
    logic            sequencer_start;
    logic            scan_start;
    logic            counter_clear;
    logic            register_rearm;
    logic [5:0][6:0] codes;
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

    // Checker
    logic        locked;
    logic [7:0]  word_errors;
    logic        word_checked;
    logic [31:0] error_total;
    logic [31:0] word_total;

    // Sequencer
    logic        sequencer_busy;
    logic [2:0]  sequencer_step;
    logic        sequencer_rearm;
    logic        cal_start;
    logic [2:0]  cal_sampler;
    logic        cal_done;
    logic [4:0]  step_timeouts;
    logic [5:0]  sampler_timeouts;
    logic [5:0]  sampler_modulated;

    // Offset calibration
    logic        cal_finished;
    logic        cal_timed_out;
    logic        cal_modulated;
    logic        cal_code_write;
    logic [2:0]  cal_code_index;
    logic [6:0]  cal_code_value;
    logic        cal_select_write;
    logic [1:0]  cal_sel_even;
    logic [1:0]  cal_sel_odd;

    // Margin scan
    logic        scan_busy;
    logic        scan_hold;
    logic        scan_done;
    logic        scan_refused;
    logic        scan_found;
    logic [6:0]  scan_first_code;
    logic [6:0]  scan_last_code;
    logic        scan_beyond_start;
    logic        scan_beyond_end;
    logic [15:0] scan_probe_errors;
    logic        scan_probe_seen;
    logic        scan_code_write;
    logic [2:0]  scan_code_index;
    logic [6:0]  scan_code_value;
    logic        scan_select_write;
    logic [1:0]  scan_sel_even;
    logic [1:0]  scan_sel_odd;

    reset_synchroniser reset_sync (
        .clk     (clk),
        .rst_n   (rst_n),
        .reset_n (reset_n)
    );

    bit_synchroniser bias_sync (
        .clk     (clk),
        .reset_n (reset_n),
        .in      (bias_ok),
        .out     (bias_ok_sync)
    );

    // Capture the word on the rising edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) word_captured <= '0;
        else          word_captured <= word;
    end

    registers register_block (
        .clk                 (clk),
        .reset_n             (reset_n),
        .address             (reg_address),
        .write_data          (reg_write_data),
        .write_enable        (reg_write_enable),
        .read_data           (reg_read_data),
        .mode                (mode),
        .input_unmodulated   (input_unmodulated),
        .data_on             (data_on),
        .sequencer_start     (sequencer_start),
        .scan_start          (scan_start),
        .counter_clear       (counter_clear),
        .checker_rearm       (register_rearm),
        .codes               (codes),
        .sel_even            (sel_even),
        .sel_odd             (sel_odd),
        .engine_busy         (sequencer_busy || scan_busy),
        .engine_code_write   (cal_code_write || scan_code_write),
        .engine_code_index   (cal_code_write ? cal_code_index : scan_code_index),
        .engine_code_value   (cal_code_write ? cal_code_value : scan_code_value),
        .engine_select_write (cal_select_write || scan_select_write),
        .engine_sel_even     (cal_select_write ? cal_sel_even : scan_sel_even),
        .engine_sel_odd      (cal_select_write ? cal_sel_odd : scan_sel_odd),
        .scan_sub_receiver   (scan_sub_receiver),
        .scan_parity         (scan_parity),
        .scan_start_code     (scan_start_code),
        .scan_end_code       (scan_end_code),
        .scan_dwell_words    (scan_dwell_words),
        .scan_probe_code     (scan_probe_code),
        .lock_words          (lock_words),
        .error_limit         (error_limit),
        .drop_words          (drop_words),
        .cal_words           (cal_words),
        .timeout_bias        (timeout_bias),
        .timeout_unmodulated (timeout_unmodulated),
        .timeout_sampler     (timeout_sampler),
        .timeout_data_on     (timeout_data_on),
        .timeout_lock        (timeout_lock),
        .cal_done            (cal_done),
        .locked              (locked),
        .step_timeouts       (step_timeouts),
        .sampler_timeouts    (sampler_timeouts),
        .sampler_modulated   (sampler_modulated),
        .sequencer_step      (sequencer_step),
        .cal_sampler         (cal_sampler),
        .scan_busy           (scan_busy),
        .scan_done           (scan_done),
        .scan_refused        (scan_refused),
        .scan_beyond_start   (scan_beyond_start),
        .scan_beyond_end     (scan_beyond_end),
        .scan_found          (scan_found),
        .scan_first_code     (scan_first_code),
        .scan_last_code      (scan_last_code),
        .scan_probe_errors   (scan_probe_errors),
        .scan_probe_seen     (scan_probe_seen),
        .error_total         (error_total),
        .word_total          (word_total)
    );

    prbs_checker pattern_checker (
        .clk           (clk),
        .reset_n       (reset_n),
        .word          (word_captured),
        .mode          (mode),
        .rearm         (register_rearm || sequencer_rearm),
        .hold          (scan_hold),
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

    // Keep the sequencer and the scan apart
    sequencer start_up (
        .clk                 (clk),
        .reset_n             (reset_n),
        .start               (sequencer_start && !scan_busy),
        .bias_ok             (bias_ok_sync),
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
        .checker_rearm       (sequencer_rearm),
        .busy                (sequencer_busy),
        .step                (sequencer_step),
        .cal_done            (cal_done),
        .step_timeouts       (step_timeouts),
        .sampler_timeouts    (sampler_timeouts),
        .sampler_modulated   (sampler_modulated)
    );

    offset_cal calibration (
        .clk           (clk),
        .reset_n       (reset_n),
        .start         (cal_start),
        .sampler       (cal_sampler),
        .word          (word_captured),
        .cal_words     (cal_words),
        .timeout_words (timeout_sampler),
        .codes         (codes),
        .code_write    (cal_code_write),
        .code_index    (cal_code_index),
        .code_value    (cal_code_value),
        .select_write  (cal_select_write),
        .sel_even      (cal_sel_even),
        .sel_odd       (cal_sel_odd),
        .finished      (cal_finished),
        .timed_out     (cal_timed_out),
        .modulated     (cal_modulated)
    );

    margin_scan scan (
        .clk           (clk),
        .reset_n       (reset_n),
        .start         (scan_start && !sequencer_busy),
        .sub_receiver  (scan_sub_receiver),
        .parity        (scan_parity),
        .start_code    (scan_start_code),
        .end_code      (scan_end_code),
        .dwell_words   (scan_dwell_words),
        .probe_code    (scan_probe_code),
        .locked        (locked),
        .word_errors   (word_errors),
        .word_checked  (word_checked),
        .codes         (codes),
        .code_write    (scan_code_write),
        .code_index    (scan_code_index),
        .code_value    (scan_code_value),
        .select_write  (scan_select_write),
        .sel_even      (scan_sel_even),
        .sel_odd       (scan_sel_odd),
        .busy          (scan_busy),
        .hold          (scan_hold),
        .done          (scan_done),
        .refused       (scan_refused),
        .found         (scan_found),
        .first_code    (scan_first_code),
        .last_code     (scan_last_code),
        .beyond_start  (scan_beyond_start),
        .beyond_end    (scan_beyond_end),
        .probe_errors  (scan_probe_errors),
        .probe_seen    (scan_probe_seen)
    );

    assign code0 = codes[0];
    assign code1 = codes[1];
    assign code2 = codes[2];
    assign code3 = codes[3];
    assign code4 = codes[4];
    assign code5 = codes[5];

endmodule
