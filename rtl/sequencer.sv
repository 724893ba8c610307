// Start-up sequencer

module sequencer (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic        bias_ok,
    input  logic        input_unmodulated,
    input  logic        data_on,
    input  logic        locked,
    input  logic [15:0] timeout_bias,
    input  logic [15:0] timeout_unmodulated,
    input  logic [15:0] timeout_data_on,
    input  logic [15:0] timeout_lock,

    // Offset calibration
    output logic        cal_start,
    output logic [2:0]  cal_sampler,
    input  logic        cal_finished,
    input  logic        cal_timed_out,
    input  logic        cal_modulated,

    output logic        checker_rearm,
    output logic        busy,
    output logic [2:0]  step,
    output logic        cal_done,
    output logic [4:0]  step_timeouts,
    output logic [5:0]  sampler_timeouts,
    output logic [5:0]  sampler_modulated
);

    typedef enum logic [2:0] {
        IDLE             = 3'd0,
        WAIT_BIAS        = 3'd1,
        WAIT_UNMODULATED = 3'd2,
        CALIBRATE        = 3'd3,
        WAIT_DATA        = 3'd4,
        WAIT_LOCK        = 3'd5
    } step_t;

    localparam int FLAG_BIAS        = 0;
    localparam int FLAG_UNMODULATED = 1;
    localparam int FLAG_DATA_ON     = 2;
    localparam int FLAG_LOCK        = 3;

    step_t       state;
    logic [15:0] timer;
    logic [3:0]  wait_flags;

    assign step = state;
    assign busy = (state != IDLE);

    // Calibrate step flags any sampler time-out
    assign step_timeouts = {wait_flags[FLAG_LOCK], wait_flags[FLAG_DATA_ON], |sampler_timeouts,
                            wait_flags[FLAG_UNMODULATED], wait_flags[FLAG_BIAS]};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state             <= IDLE;
            timer             <= '0;
            wait_flags        <= '0;
            cal_start         <= 1'b0;
            cal_sampler       <= '0;
            cal_done          <= 1'b0;
            checker_rearm     <= 1'b0;
            sampler_timeouts  <= '0;
            sampler_modulated <= '0;
        end else begin
            cal_start     <= 1'b0;
            checker_rearm <= 1'b0;
            timer         <= timer + 16'd1;

            case (state)
                IDLE: begin
                    if (start) begin
                        state             <= WAIT_BIAS;
                        timer             <= '0;
                        wait_flags        <= '0;
                        cal_done          <= 1'b0;
                        cal_sampler       <= '0;
                        sampler_timeouts  <= '0;
                        sampler_modulated <= '0;
                    end
                end

                WAIT_BIAS: begin
                    if (bias_ok) begin
                        state <= WAIT_UNMODULATED;
                        timer <= '0;
                    end else if (timer >= timeout_bias) begin
                        wait_flags[FLAG_BIAS] <= 1'b1;
                        state                 <= IDLE;
                    end
                end

                WAIT_UNMODULATED: begin
                    if (input_unmodulated) begin
                        state     <= CALIBRATE;
                        cal_start <= 1'b1;
                    end else if (timer >= timeout_unmodulated) begin
                        wait_flags[FLAG_UNMODULATED] <= 1'b1;
                        state                        <= IDLE;
                    end
                end

                // Record each sampler, then start the next
                CALIBRATE: begin
                    if (cal_finished) begin
                        sampler_timeouts[cal_sampler]  <= cal_timed_out;
                        sampler_modulated[cal_sampler] <= cal_modulated;
                        if (cal_sampler == 3'd5) begin
                            cal_done <= 1'b1;
                            state    <= WAIT_DATA;
                            timer    <= '0;
                        end else begin
                            cal_sampler <= cal_sampler + 3'd1;
                            cal_start   <= 1'b1;
                        end
                    end
                end

                WAIT_DATA: begin
                    if (data_on) begin
                        state         <= WAIT_LOCK;
                        timer         <= '0;
                        checker_rearm <= 1'b1;
                    end else if (timer >= timeout_data_on) begin
                        wait_flags[FLAG_DATA_ON] <= 1'b1;
                        state                    <= IDLE;
                    end
                end

                // Ignore the lock that the rearm is clearing
                WAIT_LOCK: begin
                    if (locked && !checker_rearm) begin
                        state <= IDLE;
                    end else if (timer >= timeout_lock) begin
                        wait_flags[FLAG_LOCK] <= 1'b1;
                        state                 <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
