// Margin scan engine

module margin_scan (
    input  logic            clk,
    input  logic            reset_n,
    input  logic            start,
    input  logic [1:0]      sub_receiver,
    input  logic            parity,
    input  logic [6:0]      start_code,
    input  logic [6:0]      end_code,
    input  logic [15:0]     dwell_words,
    input  logic [6:0]      probe_code,
    input  logic            locked,
    input  logic [7:0]      word_errors,
    input  logic            word_checked,
    input  logic [5:0][6:0] codes,

    output logic            code_write,
    output logic [2:0]      code_index,
    output logic [6:0]      code_value,
    output logic            select_write,
    output logic [1:0]      sel_even,
    output logic [1:0]      sel_odd,

    output logic            busy,
    output logic            hold,
    output logic            done,
    output logic            refused,
    output logic            found,
    output logic [6:0]      first_code,
    output logic [6:0]      last_code,
    output logic            beyond_start,
    output logic            beyond_end,
    output logic [15:0]     probe_errors,
    output logic            probe_seen
);

    // Skip sixteen words after every code change. The new threshold takes about
    // eight words to reach the checker's error count.
    localparam int SETTLE_WORDS = 16;

    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        SETTLE   = 3'd1,
        DWELL    = 3'd2,
        EVALUATE = 3'd3,
        RESTORE  = 3'd4,
        FINISH   = 3'd5
    } state_t;

    state_t      state;
    logic [2:0]  index;
    logic [6:0]  code;
    logic [6:0]  saved_code;
    logic [6:0]  first_scan_code;
    logic [6:0]  last_scan_code;
    logic        step_up;
    logic [3:0]  settle_count;
    logic [15:0] words_counted;
    logic [23:0] error_sum;

    logic [15:0] scan_words;
    logic        error_free;

    assign scan_words = (dwell_words == 16'd0) ? 16'd1 : dwell_words;
    assign error_free = (error_sum == 24'd0);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state           <= IDLE;
            index           <= '0;
            code            <= 7'd64;
            saved_code      <= 7'd64;
            first_scan_code <= 7'd0;
            last_scan_code  <= 7'd0;
            step_up         <= 1'b1;
            settle_count    <= '0;
            words_counted   <= '0;
            error_sum       <= '0;
            done            <= 1'b0;
            refused         <= 1'b0;
            found           <= 1'b0;
            first_code      <= '0;
            last_code       <= '0;
            beyond_start    <= 1'b0;
            beyond_end      <= 1'b0;
            probe_errors    <= '0;
            probe_seen      <= 1'b0;
        end else begin
            case (state)
                // Refuse a scan without lock or with no such sub-receiver
                IDLE: begin
                    if (start) begin
                        found        <= 1'b0;
                        first_code   <= '0;
                        last_code    <= '0;
                        beyond_start <= 1'b0;
                        beyond_end   <= 1'b0;
                        probe_errors <= '0;
                        probe_seen   <= 1'b0;
                        if (!locked || sub_receiver == 2'd3) begin
                            done    <= 1'b1;
                            refused <= 1'b1;
                        end else begin
                            done            <= 1'b0;
                            refused         <= 1'b0;
                            index           <= {sub_receiver, parity};
                            saved_code      <= codes[{sub_receiver, parity}];
                            code            <= start_code;
                            first_scan_code <= start_code;
                            last_scan_code  <= end_code;
                            step_up         <= end_code >= start_code;
                            settle_count    <= '0;
                            state           <= SETTLE;
                        end
                    end
                end

                SETTLE: begin
                    settle_count <= settle_count + 4'd1;
                    if (!locked) begin
                        refused      <= 1'b1;
                        settle_count <= '0;
                        state        <= RESTORE;
                    end else if (settle_count == 4'(SETTLE_WORDS - 1)) begin
                        words_counted <= '0;
                        error_sum     <= '0;
                        state         <= DWELL;
                    end
                end

                // Sum the checker's errors over the dwell
                DWELL: begin
                    if (!locked) begin
                        refused      <= 1'b1;
                        settle_count <= '0;
                        state        <= RESTORE;
                    end else if (word_checked) begin
                        error_sum     <= error_sum + 24'(word_errors);
                        words_counted <= words_counted + 16'd1;
                        if (words_counted + 16'd1 >= scan_words) state <= EVALUATE;
                    end
                end

                // Record the code, then step or end
                EVALUATE: begin
                    if (error_free) begin
                        if (!found) first_code <= code;
                        found     <= 1'b1;
                        last_code <= code;
                    end
                    if (code == probe_code) begin
                        probe_errors <= (error_sum > 24'hFFFF) ? 16'hFFFF : error_sum[15:0];
                        probe_seen   <= 1'b1;
                    end
                    if (code == first_scan_code) beyond_start <= error_free;
                    settle_count <= '0;
                    if (code == last_scan_code) begin
                        beyond_end <= error_free;
                        state      <= RESTORE;
                    end else begin
                        code  <= step_up ? code + 7'd1 : code - 7'd1;
                        state <= SETTLE;
                    end
                end

                // Restore the code and voting, and let the errors drain under hold
                RESTORE: begin
                    settle_count <= settle_count + 4'd1;
                    if (settle_count == 4'(SETTLE_WORDS - 1)) state <= FINISH;
                end

                FINISH: begin
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy         = (state != IDLE);
    assign hold         = busy;
    assign code_write   = busy;
    assign code_index   = index;
    assign code_value   = (state == RESTORE || state == FINISH) ? saved_code : code;
    assign select_write = busy;

    // Pass the chosen sub-receiver through its voter during the scan
    assign sel_even = (state != RESTORE && state != FINISH && !index[0]) ? index[2:1] + 2'd1 : 2'd0;
    assign sel_odd  = (state != RESTORE && state != FINISH && index[0])  ? index[2:1] + 2'd1 : 2'd0;

endmodule
