// Sub-diode photocurrent stimulus

module photocurrent_source (
    input  logic        tick,
    input  logic [63:0] point,
    input  logic [1:0]  pattern,
    input  real         amplitude_uapp,
    input  real         extinction_db,
    input  logic [30:0] prbs_seed,
    output real         current_a,
    output real         mean_a
);
    import lane_model_pkg::*;

    // Patterns
    localparam logic [1:0] PRBS7  = 2'd0;
    localparam logic [1:0] PRBS31 = 2'd1;
    localparam logic [1:0] ZEROS  = 2'd2;
    localparam logic [1:0] LIGHT  = 2'd3;

    logic [30:0] history;
    logic [1:0]  running_pattern;
    logic        started;

    initial begin
        history         = 31'd0;
        running_pattern = PRBS7;
        started         = 1'b0;
        current_a       = 0.0;
        mean_a          = 0.0;
    end

    // Start a new bit every POINTS_PER_UI grid points
    always @(posedge tick) begin
        logic [30:0] state;
        logic        next;
        real         swing;
        real         ratio;
        real         zero_level;
        if (point % 64'(POINTS_PER_UI) == 64'd0) begin
            // Reload the seed when a PRBS starts
            state = history;
            if (!started || pattern != running_pattern) state = prbs_seed;
            if (pattern == PRBS7 && state[6:0] == 7'd0) $fatal(1, "stimulus: PRBS7 seed has no ones in its low 7 bits");
            if (pattern == PRBS31 && state == 31'd0) $fatal(1, "stimulus: PRBS31 seed is zero");
            if (!(extinction_db > 0.0)) $fatal(1, "stimulus: extinction ratio must be above 0 dB");

            // Step x^7 + x^6 + 1 or x^31 + x^28 + 1, the oldest output in the top bit
            case (pattern)
                PRBS7: begin
                    next  = state[6] ^ state[5];
                    state = {24'd0, state[5:0], next};
                end
                PRBS31: begin
                    next  = state[30] ^ state[27];
                    state = {state[29:0], next};
                end
                ZEROS:   next = 1'b0;
                default: next = 1'b0;
            endcase

            // Split the photocurrent in three with its extinction ratio
            swing      = amplitude_uapp * 1.0e-6 / 3.0;
            ratio      = 10.0 ** (extinction_db / 10.0);
            zero_level = swing / (ratio - 1.0);
            mean_a    <= zero_level + swing / 2.0;
            if (pattern == LIGHT) current_a <= zero_level + swing / 2.0;
            else                  current_a <= zero_level + (next ? swing : 0.0);

            history         <= state;
            running_pattern <= pattern;
            started         <= 1'b1;
        end
    end

endmodule
