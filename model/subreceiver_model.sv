// Sub-receiver pulse-response model

module subreceiver_model (
    input  logic                  tick,
    input  logic                  clock,
    input  real                   current_a,
    input  real                   mean_a,

    input  real                   gain_ohm,
    input  real                   pole_hz,
    input  real                   pole_q,
    input  real                   delay_s,
    input  real                   limit_v,
    input  real                   limit_order,
    input  real                   offset_v,
    input  real                   noise_v_rms,
    input  real                   dac_threshold_v [lane_model_pkg::DAC_CODES],

    input  logic [6:0]            code_even,
    input  logic [6:0]            code_odd,
    input  real                   sampler_offset_even_v,
    input  real                   sampler_offset_odd_v,
    input  logic [63:0]           noise_seed,
    input  logic [7:0]            noise_stream,

    output real                   linear_v,
    output real                   sampler_input_v,
    output logic                  even_out,
    output logic                  odd_out
);
    import lane_model_pkg::*;

    // Discrete linear part
    real        a11, a12, a21, a22, ag1, ag2;
    real        b11, b12, b21, b22, bg1, bg2;
    int         whole;
    real        x1;
    real        x2;
    real        delay_line [DELAY_LINE];
    logic [7:0] head;
    real        noise;

    // Sampler nodes
    logic       compare_even;
    logic       compare_odd;
    logic       even_master;
    logic       even_slave;
    logic       odd_master;

    initial begin
        x1              = 0.0;
        x2              = 0.0;
        head            = 8'd0;
        linear_v        = 0.0;
        sampler_input_v = 0.0;
        compare_even    = 1'b0;
        compare_odd     = 1'b0;
        foreach (delay_line[k]) delay_line[k] = 0.0;
    end

    // Discretise by step invariance over the two parts of a grid step that the delay splits
    // The photocurrent is constant between grid points, so the result is exact, delay included.
    always_comb begin
        real fraction;
        whole    = delay_points(delay_s);
        fraction = delay_fraction(delay_s);
        hold_step(2.0 * PI * pole_hz, pole_q, fraction * GRID_STEP_S,
                  a11, a12, a21, a22, ag1, ag2);
        hold_step(2.0 * PI * pole_hz, pole_q, (1.0 - fraction) * GRID_STEP_S,
                  b11, b12, b21, b22, bg1, bg2);
    end

    // Draw the sampler-input noise
    gaussian_source noise_source (
        .tick   (tick),
        .seed   (noise_seed),
        .stream (noise_stream),
        .sample (noise)
    );

    // Advance the linear part, limit, add offset and noise, compare
    always @(posedge tick) begin
        real deviation;
        real older;
        real newer;
        real y1;
        real y2;
        real z1;
        real z2;
        real linear;
        real input_v;

        // Remove the average photocurrent as the settled offset loop does
        deviation = current_a - mean_a;

        // Delay by whole grid points
        delay_line[head] <= deviation;
        newer = (whole == 0) ? deviation : delay_line[head - 8'(whole)];
        older = delay_line[head - 8'(whole + 1)];
        head  <= head + 8'd1;

        // Hold the older input for the fraction, then the newer one
        y1 = a11 * x1 + a12 * x2 + ag1 * older;
        y2 = a21 * x1 + a22 * x2 + ag2 * older;
        z1 = b11 * y1 + b12 * y2 + bg1 * newer;
        z2 = b21 * y1 + b22 * y2 + bg2 * newer;
        x1 <= z1;
        x2 <= z2;

        // Limit and add offset and noise
        linear  = gain_ohm * z1;
        input_v = knee(linear, limit_v, limit_order) + offset_v + noise_v_rms * noise;
        linear_v        <= linear;
        sampler_input_v <= input_v;

        // Compare with each sampler's DAC threshold
        compare_even <= input_v + sampler_offset_even_v > dac_threshold_v[code_even];
        compare_odd  <= input_v + sampler_offset_odd_v > dac_threshold_v[code_odd];
    end

    // Sample even bits on the rising edge through master, slave and retiming latch
    cml_latch #(.TRANSPARENT(1'b0)) even_master_latch (
        .tick(tick), .clear(1'b0), .clock(clock), .d(compare_even), .q(even_master));
    cml_latch #(.TRANSPARENT(1'b1)) even_slave_latch (
        .tick(tick), .clear(1'b0), .clock(clock), .d(even_master), .q(even_slave));
    cml_latch #(.TRANSPARENT(1'b0)) even_retiming_latch (
        .tick(tick), .clear(1'b0), .clock(clock), .d(even_slave), .q(even_out));

    // Sample odd bits on the falling edge through master and slave on the swapped clock
    cml_latch #(.TRANSPARENT(1'b1)) odd_master_latch (
        .tick(tick), .clear(1'b0), .clock(clock), .d(compare_odd), .q(odd_master));
    cml_latch #(.TRANSPARENT(1'b0)) odd_slave_latch (
        .tick(tick), .clear(1'b0), .clock(clock), .d(odd_master), .q(odd_out));

endmodule
