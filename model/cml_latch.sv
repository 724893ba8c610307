// Latch on the model grid

module cml_latch #(
    parameter bit TRANSPARENT = 1'b1
) (
    input  logic tick,
    input  logic clear,
    input  logic clock,
    input  logic d,
    output logic q
);
    initial q = 1'b0;

    // Follow d one grid point late while the clock is at its transparent level
    always_ff @(posedge tick)
        if (clear)                     q <= 1'b0;
        else if (clock == TRANSPARENT) q <= d;

endmodule
