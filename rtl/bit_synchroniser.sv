// Two-flop bit synchroniser

module bit_synchroniser (
    input  logic clk,
    input  logic reset_n,
    input  logic in,
    output logic out
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) stages <= 2'b00;
        else          stages <= {stages[0], in};
    end

    assign out = stages[1];

endmodule
