// Lane real-number model

module lane_model (
    input  logic            tick,
    input  logic            rst,
    input  logic [1:0]      reset_phase,
    input  logic [5:0][6:0] codes,
    input  logic [1:0]      sel_even,
    input  logic [1:0]      sel_odd,
    input  real             sampler_offset_v [6],

    input  logic [1:0]      pattern,
    input  real             amplitude_uapp,
    input  real             extinction_db,
    input  logic [30:0]     prbs_seed,
    input  logic [63:0]     noise_seed,

    output logic [127:0]    word,
    output logic            word_clk,
    output logic            clk8,
    output logic            clk2,
    output real             photocurrent_a,
    output real             linear_v [3],
    output real             sampler_input_v [3]
);
    import lane_model_pkg::*;

    // Parameters and sampling phase
    string       parameter_path;
    real         scalars [SCALAR_KEYS];
    real         dac_threshold_v [DAC_CODES];
    int          sample_point;
    logic [3:0]  first_rise;

    // Grid and clocks
    logic [63:0] point;
    logic        divider_reset;
    logic        k8;
    logic        d4;
    logic        k4;
    logic        d2;
    logic        k2;

    // Data path
    real         current_a;
    real         mean_a;
    logic [2:0]  even_decision;
    logic [2:0]  odd_decision;
    logic        voted_even;
    logic        voted_odd;
    logic        e0, e1, o0, o1;
    logic [7:0]  demux_lane;
    logic [7:0]  lane;
    logic        load;
    logic [15:0] lane_word [8];

    // Read the parameters and place the sampling clock on the pulse peak
    // The lane has no clock recovery, so the phase is taken from the fitted
    // pulse response rather than from a lane bench setting.
    initial begin
        if (!$value$plusargs("model_params=%s", parameter_path))
            $fatal(1, "lane model: no parameter file, give +model_params=FILE");
        read_parameters(parameter_path, scalars, dac_threshold_v);
        sample_point = pulse_peak(scalars[POLE_HZ], scalars[POLE_Q], scalars[DELAY_S]);
        first_rise   = 4'(sample_point + 1);
        $display("lane model: parameters from %s", parameter_path);
        $display("lane model: gain %g ohm, pole pair %g Hz at Q %g, delay %g s, limit %g V of order %g",
                 scalars[GAIN_OHM], scalars[POLE_HZ], scalars[POLE_Q], scalars[DELAY_S], scalars[LIMIT_V],
                 scalars[LIMIT_ORDER]);
        $display("lane model: offset %g V, noise %g V rms, DAC step %g V, thresholds %g to %g V",
                 scalars[OFFSET_V], scalars[NOISE_V_RMS], scalars[DAC_STEP_V],
                 dac_threshold_v[0], dac_threshold_v[DAC_CODES - 1]);
        $display("lane model: samplers decide %0d grid points (%.1f ps) after the start of their bit",
                 sample_point, sample_point * GRID_STEP_S * 1e12);

        // Start with the clock path stopped
        point         = 64'd0;
        divider_reset = 1'b1;
        clk8          = 1'b0;
        k8            = 1'b0;
        k4            = 1'b0;
        k2            = 1'b0;
        clk2          = 1'b0;
        lane          = 8'd0;
    end

    // Run the 8 GHz clock, rising one grid point after each even bit's peak
    always @(posedge tick) begin
        logic [63:0] to_rise;
        point <= point + 64'd1;
        clk8  <= ((point - 64'(sample_point) - 64'd1) & 64'd15) < 64'd8;

        // Release the dividers four grid points before the rising edge that the phase selects
        to_rise = point + 64'd4 - {60'd0, first_rise};
        if (rst) begin
            divider_reset <= 1'b1;
        end else if (divider_reset && point + 64'd4 >= {60'd0, first_rise}
                     && to_rise[3:0] == 4'd0 && to_rise[5:4] == reset_phase) begin
            divider_reset <= 1'b0;
            $display("lane model: dividers released at grid point %0d, before rising 8 GHz edge %0d (phase %0d)",
                     point, to_rise >> 4, reset_phase);
        end
    end

    // Generate the sub-diode photocurrent
    photocurrent_source stimulus (
        .tick           (tick),
        .point          (point),
        .pattern        (pattern),
        .amplitude_uapp (amplitude_uapp),
        .extinction_db  (extinction_db),
        .prbs_seed      (prbs_seed),
        .current_a      (current_a),
        .mean_a         (mean_a)
    );
    assign photocurrent_a = current_a;

    // Model three sub-receivers and their samplers
    for (genvar s = 0; s < 3; s++) begin : subreceiver
        subreceiver_model model (
            .tick                  (tick),
            .clock                 (clk8),
            .current_a             (current_a),
            .mean_a                (mean_a),
            .gain_ohm              (scalars[GAIN_OHM]),
            .pole_hz               (scalars[POLE_HZ]),
            .pole_q                (scalars[POLE_Q]),
            .delay_s               (scalars[DELAY_S]),
            .limit_v               (scalars[LIMIT_V]),
            .limit_order           (scalars[LIMIT_ORDER]),
            .offset_v              (scalars[OFFSET_V]),
            .noise_v_rms           (scalars[NOISE_V_RMS]),
            .dac_threshold_v       (dac_threshold_v),
            .code_even             (codes[2 * s]),
            .code_odd              (codes[2 * s + 1]),
            .sampler_offset_even_v (sampler_offset_v[2 * s]),
            .sampler_offset_odd_v  (sampler_offset_v[2 * s + 1]),
            .noise_seed            (noise_seed),
            .noise_stream          (8'(s)),
            .linear_v              (linear_v[s]),
            .sampler_input_v       (sampler_input_v[s]),
            .even_out              (even_decision[s]),
            .odd_out               (odd_decision[s])
        );
    end

    // Vote each parity
    voter_model even_voter (
        .tick(tick), .a(even_decision[0]), .b(even_decision[1]), .c(even_decision[2]),
        .select(sel_even), .out(voted_even));
    voter_model odd_voter (
        .tick(tick), .a(odd_decision[0]), .b(odd_decision[1]), .c(odd_decision[2]),
        .select(sel_odd), .out(voted_odd));

    // Buffer the divided clocks and convert clk2
    always_ff @(posedge tick) begin
        k8   <= clk8;
        k4   <= d4;
        k2   <= d2;
        clk2 <= ~d2;
    end

    // Divide to 4 and 2 GHz
    // The first divider takes the inverted clock, so it toggles on the rising
    // 8 GHz edge, half a bit away from the voted data's transitions.
    divider2_model divider_4ghz (.tick(tick), .reset(divider_reset), .clock(~k8), .out(d4));
    divider2_model divider_2ghz (.tick(tick), .reset(divider_reset), .clock(k4), .out(d2));

    // Demultiplex each stream to 4 Gb/s
    demux2_model even_demux (.tick(tick), .clock(k4), .d(voted_even), .out0(e0), .out1(e1));
    demux2_model odd_demux  (.tick(tick), .clock(k4), .d(voted_odd),  .out0(o0), .out1(o1));

    // Demultiplex to lanes, lane k from stream k mod 2, output k/2 mod 2, then output k/4
    demux2_model lane_demux0 (.tick(tick), .clock(k2), .d(e0), .out0(demux_lane[0]), .out1(demux_lane[4]));
    demux2_model lane_demux1 (.tick(tick), .clock(k2), .d(o0), .out0(demux_lane[1]), .out1(demux_lane[5]));
    demux2_model lane_demux2 (.tick(tick), .clock(k2), .d(e1), .out0(demux_lane[2]), .out1(demux_lane[6]));
    demux2_model lane_demux3 (.tick(tick), .clock(k2), .d(o1), .out0(demux_lane[3]), .out1(demux_lane[7]));

    // Convert to CMOS
    always_ff @(posedge tick) lane <= demux_lane;

    // Deserialise every lane on one word divider
    word_divider_model word_divider (
        .tick(tick), .reset(divider_reset), .clock(clk2), .word_clk(word_clk), .load(load));

    for (genvar k = 0; k < 8; k++) begin : deserialiser
        deser16_model deser (
            .tick(tick), .reset(divider_reset), .clock(clk2), .d(lane[k]),
            .word_clk(word_clk), .load(load), .q(lane_word[k]));
    end

    // Interleave the lanes, word bit 8j + k from lane k's bit j
    always_comb
        for (int j = 0; j < 16; j++)
            for (int k = 0; k < 8; k++)
                word[8 * j + k] = lane_word[k][j];

endmodule
