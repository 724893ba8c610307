// Divide-by-two

module divider2_model (
    input  logic tick,
    input  logic reset,
    input  logic clock,
    output logic out
);
    logic held;

    // Loop the inverted output through latch A (clock high) and latch B (clock low)
    cml_latch #(.TRANSPARENT(1'b1)) latch_a (
        .tick(tick), .clear(reset), .clock(clock), .d(~out), .q(held));
    cml_latch #(.TRANSPARENT(1'b0)) latch_b (
        .tick(tick), .clear(reset), .clock(clock), .d(held), .q(out));

endmodule
