// Word clock divider

module word_divider_model (
    input  logic tick,
    input  logic reset,
    input  logic clock,
    output logic word_clk,
    output logic load
);
    logic [7:0] ring;
    logic       clock_before;

    initial begin
        ring         = 8'd0;
        clock_before = 1'b0;
        word_clk     = 1'b1;
        load         = 1'b0;
    end

    // Step the Johnson ring on rising clock edges, clearing every stage statically in reset
    always_ff @(posedge tick) begin
        clock_before <= clock;
        if (reset) begin
            ring <= 8'd0;
            load <= 1'b0;
        end else if (clock && !clock_before) begin
            ring <= {ring[6:0], ~ring[7]};
        end else if (!clock && clock_before) begin
            load <= ring[0];
        end
        word_clk <= ~ring[4];
    end

endmodule
