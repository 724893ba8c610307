// Majority voter

module voter_model (
    input  logic       tick,
    input  logic       a,
    input  logic       b,
    input  logic       c,
    input  logic [1:0] select,
    output logic       out
);
    initial out = 1'b0;

    // Vote, or pass one sub-receiver for a scan, one grid point late
    always_ff @(posedge tick)
        case (select)
            2'd1:    out <= a;
            2'd2:    out <= b;
            2'd3:    out <= c;
            default: out <= (a & b) | (b & c) | (a & c);
        endcase

endmodule
