// Lane stand-in for the logic testbenches

module lane_standin (
    input  logic            clk,
    input  logic [5:0][6:0] codes,
    input  logic [1:0]      sel_even,
    input  logic [1:0]      sel_odd,
    output logic [127:0]    word
);

    // Threshold step of the DAC and delay from code to word
    localparam integer STEP_UV = 1600;
    localparam integer LATENCY = 2;

    localparam logic [127:0] EVEN_POSITIONS = {64{2'b01}};

    // Settings, written by the testbench
    integer      offset_uv [6];
    integer      amplitude_uv;
    integer      noise_uv;
    integer      pattern;

    logic [30:0]      history;
    logic [5:0][6:0]  codes_line [LATENCY];
    logic [1:0]       sel_even_line [LATENCY];
    logic [1:0]       sel_odd_line [LATENCY];

    // Random seed, fixed
    integer           seed;

    logic [127:0]     serial;
    logic [2:0][127:0] votes;
    logic [127:0]     decisions;
    logic [127:0]     voted_even;
    logic [127:0]     voted_odd;

    // Scratch of the decide task
    integer           threshold_uv;
    integer           high_uv;
    integer           low_uv;

    initial begin
        for (integer s = 0; s < 6; s++) offset_uv[s] = 0;
        amplitude_uv = 0;
        noise_uv     = 0;
        pattern      = 0;
        history      = '1;
        seed         = 1;
        word         = '0;
        for (integer i = 0; i < LATENCY; i++) begin
            codes_line[i]    = {6{7'd64}};
            sel_even_line[i] = 2'd0;
            sel_odd_line[i]  = 2'd0;
        end
    end

    // Extend the PRBS by 128 bits, several bits per step
    task next_word_bits();
        logic [191:0] extended;
        if (pattern == 31) begin
            extended = {161'b0, history};
            for (integer start = 0; start < 128; start += 28)
                extended[31 + start +: 28] = extended[start +: 28] ^ extended[start + 3 +: 28];
            serial  = extended[158:31];
            history = extended[158:128];
        end else begin
            extended = {185'b0, history[6:0]};
            for (integer start = 0; start < 128; start += 6)
                extended[7 + start +: 6] = extended[start +: 6] ^ extended[start + 1 +: 6];
            serial  = extended[134:7];
            history = {24'b0, extended[134:128]};
        end
    endtask

    // Draw 128 bits that are each 1 with a probability of level/128
    task bernoulli_bits(input integer level, output logic [127:0] bits);
        logic [127:0] plane;
        if (level <= 0) begin
            bits = '0;
        end else if (level >= 128) begin
            bits = '1;
        end else begin
            bits = '0;
            for (integer i = 0; i < 7; i++) begin
                plane = {$random(seed), $random(seed), $random(seed), $random(seed)};
                bits  = level[i] ? (bits | plane) : (bits & plane);
            end
        end
    endtask

    // Scale a margin to the probability of a one, in 128ths.
    // The logistic curve stands in for the Gaussian within 0.01.
    function integer one_level(input integer margin_uv);
        real probability;
        if (noise_uv == 0) return (margin_uv > 0) ? 128 : 0;
        probability = 1.0 / (1.0 + $exp(-1.702 * real'(margin_uv) / real'(noise_uv)));
        return $rtoi(probability * 128.0 + 0.5);
    endfunction

    // Decide one sampler on all positions; the vote keeps its own parity
    task decide(input integer sampler, input logic [6:0] code);
        logic [127:0] high_bits;
        logic [127:0] low_bits;
        threshold_uv = STEP_UV * (integer'(code) - 64);
        high_uv      = offset_uv[sampler] + ((pattern == 0) ? 0 : amplitude_uv) - threshold_uv;
        low_uv       = offset_uv[sampler] - ((pattern == 0) ? 0 : amplitude_uv) - threshold_uv;
        bernoulli_bits(one_level(high_uv), high_bits);
        if (pattern == 0) low_bits = high_bits;
        else              bernoulli_bits(one_level(low_uv), low_bits);
        decisions = (serial & high_bits) | (~serial & low_bits);
    endtask

    // Vote one parity with the select of LATENCY words ago
    task vote(input integer parity, input logic [1:0] select);
        votes = '0;
        for (integer sub = 0; sub < 3; sub++) begin
            if (select == 2'd0 || select == 2'(sub + 1)) begin
                decide(2 * sub + parity, codes_line[LATENCY-1][2 * sub + parity]);
                votes[sub] = decisions;
            end
        end
        if (select == 2'd0) decisions = (votes[0] & votes[1]) | (votes[1] & votes[2]) | (votes[0] & votes[2]);
        else                decisions = votes[select - 2'd1];
    endtask

    // Build the next word at the falling edge
    always @(negedge clk) begin
        serial = '0;
        if (pattern != 0) next_word_bits();

        vote(0, sel_even_line[LATENCY-1]);
        voted_even = decisions;
        vote(1, sel_odd_line[LATENCY-1]);
        voted_odd = decisions;
        word = (voted_even & EVEN_POSITIONS) | (voted_odd & ~EVEN_POSITIONS);

        for (integer i = LATENCY - 1; i > 0; i--) begin
            codes_line[i]    = codes_line[i-1];
            sel_even_line[i] = sel_even_line[i-1];
            sel_odd_line[i]  = sel_odd_line[i-1];
        end
        codes_line[0]    = codes;
        sel_even_line[0] = sel_even;
        sel_odd_line[0]  = sel_odd;
    end

endmodule
