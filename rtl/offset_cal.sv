// Sampler offset calibration

module offset_cal (
    input  logic            clk,
    input  logic            reset_n,
    input  logic            start,
    input  logic [2:0]      sampler,
    input  logic [127:0]    word,
    input  logic [15:0]     cal_words,
    input  logic [15:0]     timeout_words,
    input  logic [5:0][6:0] codes,

    output logic            code_write,
    output logic [2:0]      code_index,
    output logic [6:0]      code_value,
    output logic            select_write,
    output logic [1:0]      sel_even,
    output logic [1:0]      sel_odd,

    output logic            finished,
    output logic            timed_out,
    output logic            modulated
);

    // Skip sixteen words after every code change. The new threshold takes about
    // six words to pass the register, the deserialiser and the capture and count stages.
    localparam int SETTLE_WORDS = 16;

    // Check the crossing this many codes either side. 28 codes (about 45 mV)
    // is 1.85 sigma of the largest noise fitted at the sampler input (26 mV
    // at slow_cold), so a quiet input passes, while data at 30 uApp still
    // leave more than 10% ones there.
    localparam logic [6:0] CHECK_DISTANCE = 7'd28;

    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        SETTLE   = 3'd1,
        MEASURE  = 3'd2,
        EVALUATE = 3'd3,
        FINISH   = 3'd4
    } state_t;

    typedef enum logic [1:0] {
        SEARCH      = 2'd0,
        CHECK_ABOVE = 2'd1,
        CHECK_BELOW = 2'd2
    } phase_t;

    state_t      state;
    phase_t      phase;
    logic        busy;
    logic [2:0]  index;
    logic [6:0]  code;
    logic [6:0]  saved_code;
    logic [6:0]  previous_code;
    logic [6:0]  crossing_code;
    logic        first_measure;
    logic        direction_up;
    logic        steep_above;
    logic        band_entered;
    logic [6:0]  band_code;
    logic [15:0] timer;
    logic [3:0]  settle_count;
    logic [15:0] words_counted;
    logic [21:0] ones_sum;
    logic [21:0] previous_distance;

    logic [63:0] parity_bits;
    logic [6:0]  word_ones;
    logic [6:0]  ones_count;

    logic [15:0] measure_words;
    logic [21:0] half_ones;
    logic [24:0] ones_times_five;
    logic        above_half;
    logic [21:0] distance;
    logic        mostly_zeros;
    logic        mostly_ones;
    logic [6:0]  crossing;
    logic [6:0]  stepped_code;
    logic        in_band;
    logic [6:0]  band_distance;

    // Pick this sampler's bit positions
    for (genvar j = 0; j < 64; j++) begin : positions
        assign parity_bits[j] = index[0] ? word[2 * j + 1] : word[2 * j];
    end

    bit_counter #(.WIDTH(64)) ones_counter (
        .bits  (parity_bits),
        .count (word_ones)
    );

    // Register the ones count
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) ones_count <= '0;
        else          ones_count <= word_ones;
    end

    // Compare with 50%, 10% and 90% of the bits seen
    assign measure_words   = (cal_words == 16'd0) ? 16'd1 : cal_words;
    assign half_ones       = {1'b0, measure_words, 5'd0};
    assign ones_times_five = 25'(ones_sum) * 25'd5;
    assign above_half      = ones_sum > half_ones;
    assign distance        = above_half ? ones_sum - half_ones : half_ones - ones_sum;
    assign mostly_zeros    = ones_times_five < 25'(measure_words) * 25'd32;
    assign mostly_ones     = ones_times_five > 25'(measure_words) * 25'd288;
    assign crossing        = (distance <= previous_distance) ? code : previous_code;
    assign in_band         = !mostly_zeros && !mostly_ones;
    assign band_distance   = (code > band_code) ? code - band_code : band_code - code;

    // Step toward 50% ones and stay at the DAC end
    always_comb begin
        stepped_code = code;
        if (above_half && code != 7'd127) stepped_code = code + 7'd1;
        if (!above_half && code != 7'd0)  stepped_code = code - 7'd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state             <= IDLE;
            phase             <= SEARCH;
            index             <= '0;
            code              <= 7'd64;
            saved_code        <= 7'd64;
            previous_code     <= 7'd64;
            crossing_code     <= 7'd64;
            first_measure     <= 1'b1;
            direction_up      <= 1'b0;
            steep_above       <= 1'b0;
            band_entered      <= 1'b0;
            band_code         <= 7'd64;
            timer             <= '0;
            settle_count      <= '0;
            words_counted     <= '0;
            ones_sum          <= '0;
            previous_distance <= '0;
            finished          <= 1'b0;
            timed_out         <= 1'b0;
            modulated         <= 1'b0;
        end else begin
            finished <= 1'b0;
            if (state != IDLE) timer <= timer + 16'd1;

            // Give up at the time-out and restore the code
            if (state != IDLE && state != FINISH && timer >= timeout_words) begin
                timed_out <= 1'b1;
                code      <= saved_code;
                state     <= FINISH;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            index         <= sampler;
                            code          <= codes[sampler];
                            saved_code    <= codes[sampler];
                            phase         <= SEARCH;
                            first_measure <= 1'b1;
                            band_entered  <= 1'b0;
                            timer         <= '0;
                            settle_count  <= '0;
                            timed_out     <= 1'b0;
                            modulated     <= 1'b0;
                            state         <= SETTLE;
                        end
                    end

                    SETTLE: begin
                        settle_count <= settle_count + 4'd1;
                        if (settle_count == 4'(SETTLE_WORDS - 1)) begin
                            words_counted <= '0;
                            ones_sum      <= '0;
                            state         <= MEASURE;
                        end
                    end

                    MEASURE: begin
                        ones_sum      <= ones_sum + 22'(ones_count);
                        words_counted <= words_counted + 16'd1;
                        if (words_counted + 16'd1 >= measure_words) state <= EVALUATE;
                    end

                    EVALUATE: begin
                        settle_count <= '0;
                        state        <= SETTLE;
                        case (phase)
                            // Find the code where the ones fall through 50%.
                            // Stop once the ones have stayed between 10% and 90% for
                            // CHECK_DISTANCE codes, as that crossing fails the steepness check anyway. PRBS7
                            // carries 64 ones in 127 bits and never crosses 50% at all.
                            SEARCH: begin
                                if (!first_measure && above_half != direction_up) begin
                                    crossing_code <= crossing;
                                    phase         <= CHECK_ABOVE;
                                    code          <= (crossing > 7'd127 - CHECK_DISTANCE)
                                                     ? 7'd127 : crossing + CHECK_DISTANCE;
                                end else if (band_entered && band_distance >= CHECK_DISTANCE) begin
                                    modulated <= 1'b1;
                                    code      <= saved_code;
                                    state     <= FINISH;
                                end else begin
                                    if (in_band && !band_entered) begin
                                        band_entered <= 1'b1;
                                        band_code    <= code;
                                    end
                                    first_measure     <= 1'b0;
                                    direction_up      <= above_half;
                                    previous_code     <= code;
                                    previous_distance <= distance;
                                    code              <= stepped_code;
                                end
                            end

                            // Expect few ones above the crossing
                            CHECK_ABOVE: begin
                                steep_above <= mostly_zeros;
                                phase       <= CHECK_BELOW;
                                code        <= (crossing_code < CHECK_DISTANCE)
                                               ? 7'd0 : crossing_code - CHECK_DISTANCE;
                            end

                            // Expect many ones below, else the input carries data
                            default: begin
                                state <= FINISH;
                                if (steep_above && mostly_ones) begin
                                    code <= crossing_code;
                                end else begin
                                    modulated <= 1'b1;
                                    code      <= saved_code;
                                end
                            end
                        endcase
                    end

                    FINISH: begin
                        finished <= 1'b1;
                        state    <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Drive the code and pass one sub-receiver through its voter
    assign busy         = (state != IDLE);
    assign code_write   = busy;
    assign code_index   = index;
    assign code_value   = code;
    assign select_write = busy;

    assign sel_even = (state != FINISH && !index[0]) ? index[2:1] + 2'd1 : 2'd0;
    assign sel_odd  = (state != FINISH && index[0])  ? index[2:1] + 2'd1 : 2'd0;

endmodule
