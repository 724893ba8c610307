// One to sixteen deserialiser

module deser16_model (
    input  logic        tick,
    input  logic        reset,
    input  logic        clock,
    input  logic        d,
    input  logic        word_clk,
    input  logic        load,
    output logic [15:0] q
);
    logic [15:0] shift;
    logic [15:0] capture;
    logic        strobe;
    logic        strobe_before;
    logic        clock_before;

    initial begin
        shift         = 16'd0;
        capture       = 16'd0;
        strobe        = 1'b0;
        strobe_before = 1'b0;
        clock_before  = 1'b0;
        q             = 16'd0;
    end

    always_ff @(posedge tick) begin
        clock_before  <= clock;
        strobe_before <= strobe;

        // Shift on the rising edge, so shift[15] holds the earliest bit
        if (clock && !clock_before) shift <= {shift[14:0], d};

        // Retime load on the falling edge
        if (!clock && clock_before) strobe <= load;

        // Capture on the rising strobe with q0 the earliest bit
        if (strobe && !strobe_before)
            for (int j = 0; j < 16; j++) capture[j] <= shift[15 - j];

        // Launch while word_clk is low, held low in reset
        if (reset)          q <= 16'd0;
        else if (!word_clk) q <= capture;
    end

endmodule
