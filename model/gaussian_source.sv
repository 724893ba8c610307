// Seeded Gaussian source

module gaussian_source (
    input  logic        tick,
    input  logic [63:0] seed,
    input  logic [7:0]  stream,
    output real         sample
);
    import lane_model_pkg::*;

    logic [63:0] state;
    logic        started;
    logic        spare_ready;
    real         spare;

    // Mix seed and stream into a nonzero xorshift state
    function automatic logic [63:0] splitmix(logic [63:0] value);
        logic [63:0] z;
        z = value + 64'h9E37_79B9_7F4A_7C15;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        return z ^ (z >> 31);
    endfunction

    function automatic logic [63:0] xorshift(logic [63:0] value);
        logic [63:0] x;
        x = value;
        x = x ^ (x >> 12);
        x = x ^ (x << 25);
        x = x ^ (x >> 27);
        return x;
    endfunction

    // Map the top 53 bits of the scrambled state into (0, 1]
    function automatic real uniform(logic [63:0] value);
        logic [63:0] scrambled;
        scrambled = value * 64'h2545_F491_4F6C_DD1D;
        return (real'(scrambled >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    initial begin
        started     = 1'b0;
        spare_ready = 1'b0;
        spare       = 0.0;
        sample      = 0.0;
        state       = 64'd1;
    end

    // Draw one sample a grid point, two from each Box-Muller pair
    always @(posedge tick) begin
        logic [63:0] s;
        real         radius;
        real         angle;
        if (spare_ready) begin
            sample      <= spare;
            spare_ready <= 1'b0;
        end else begin
            s = started ? state : splitmix(seed ^ {56'd0, stream});
            if (s == 64'd0) s = 64'd1;
            s      = xorshift(s);
            radius = $sqrt(-2.0 * $ln(uniform(s)));
            s      = xorshift(s);
            angle  = 2.0 * PI * uniform(s);
            sample      <= radius * $cos(angle);
            spare       <= radius * $sin(angle);
            spare_ready <= 1'b1;
            state       <= s;
            started     <= 1'b1;
        end
    end

endmodule
