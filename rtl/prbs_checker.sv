// PRBS7 and PRBS31 checker

module prbs_checker (
    input  logic         clk,
    input  logic         reset_n,
    input  logic [127:0] word,
    input  logic         mode,
    input  logic         rearm,
    input  logic         hold,
    input  logic [7:0]   lock_words,
    input  logic [7:0]   error_limit,
    input  logic [7:0]   drop_words,
    input  logic         counter_clear,
    output logic         locked,
    output logic [7:0]   word_errors,
    output logic         word_checked,
    output logic [31:0]  error_total,
    output logic [31:0]  word_total
);

    // Word bit n is serial bit n, bit 0 the earliest.
    // history[30] is the newest serial bit before the word.
    logic [30:0]  history;
    logic [127:0] predicted;
    logic         seed_zero;

    logic [127:0] error_vector;
    logic         check_valid;
    logic         check_seed_zero;
    logic         count_valid;
    logic         count_seed_zero;
    logic [7:0]   error_count;

    logic [7:0]   good_run;
    logic [7:0]   bad_run;

    // Extend PRBS7 by out[k] = out[k-7] ^ out[k-6], six bits a step
    function automatic logic [127:0] extend_prbs7(input logic [6:0] seed);
        logic [138:0] serial;
        serial = {132'b0, seed};
        for (int start = 0; start < 128; start += 6)
            serial[start + 7 +: 6] = serial[start +: 6] ^ serial[start + 1 +: 6];
        return serial[134:7];
    endfunction

    // Extend PRBS31 by out[k] = out[k-31] ^ out[k-28], 28 bits a step
    function automatic logic [127:0] extend_prbs31(input logic [30:0] seed);
        logic [170:0] serial;
        serial = {140'b0, seed};
        for (int start = 0; start < 128; start += 28)
            serial[start + 31 +: 28] = serial[start +: 28] ^ serial[start + 3 +: 28];
        return serial[158:31];
    endfunction

    // Predict the word from the history
    assign predicted = mode ? extend_prbs31(history) : extend_prbs7(history[30:24]);
    assign seed_zero = mode ? (history == 31'b0) : (history[30:24] == 7'b0);

    // Seed from the received word until locked, then run free
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)               history <= '0;
        else if (!locked || rearm)  history <= word[127:97];
        else                        history <= predicted[127:97];
    end

    // Register the error vector
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            error_vector    <= '0;
            check_valid     <= 1'b0;
            check_seed_zero <= 1'b1;
        end else begin
            error_vector    <= word ^ predicted;
            check_valid     <= !rearm;
            check_seed_zero <= seed_zero;
        end
    end

    // Count errors in a stage of its own
    bit_counter #(.WIDTH(128)) error_counter (
        .bits  (error_vector),
        .count (error_count)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            word_errors     <= '0;
            count_valid     <= 1'b0;
            count_seed_zero <= 1'b1;
        end else begin
            word_errors     <= error_count;
            count_valid     <= check_valid && !rearm;
            count_seed_zero <= check_seed_zero;
        end
    end

    // Gain and drop lock
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            locked   <= 1'b0;
            good_run <= '0;
            bad_run  <= '0;
        end else if (rearm) begin
            locked   <= 1'b0;
            good_run <= '0;
            bad_run  <= '0;
        end else if (count_valid) begin
            if (!locked) begin
                bad_run <= '0;
                if (count_seed_zero || word_errors != 8'd0) begin
                    good_run <= '0;
                end else if (9'(good_run) + 9'd1 >= 9'(lock_words)) begin
                    locked   <= 1'b1;
                    good_run <= '0;
                end else begin
                    good_run <= good_run + 8'd1;
                end
            end else begin
                good_run <= '0;
                if (hold || word_errors <= error_limit) begin
                    bad_run <= '0;
                end else if (9'(bad_run) + 9'd1 >= 9'(drop_words)) begin
                    locked  <= 1'b0;
                    bad_run <= '0;
                end else begin
                    bad_run <= bad_run + 8'd1;
                end
            end
        end
    end

    assign word_checked = count_valid && locked;

    // Accumulate saturating counters while locked
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            error_total <= '0;
            word_total  <= '0;
        end else if (counter_clear || rearm) begin
            error_total <= '0;
            word_total  <= '0;
        end else if (word_checked) begin
            if (error_total > 32'hFFFF_FFFF - 32'(word_errors)) error_total <= '1;
            else                                                error_total <= error_total + 32'(word_errors);
            if (word_total != 32'hFFFF_FFFF) word_total <= word_total + 32'd1;
        end
    end

endmodule
