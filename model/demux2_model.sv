// One to two demultiplexer

module demux2_model (
    input  logic tick,
    input  logic clock,
    input  logic d,
    output logic out0,
    output logic out1
);
    logic master0;
    logic slave0;
    logic master1;

    // Sample on the falling edge and delay by half a period (out0)
    cml_latch #(.TRANSPARENT(1'b1)) latch1 (
        .tick(tick), .clear(1'b0), .clock(clock), .d(d), .q(master0));
    cml_latch #(.TRANSPARENT(1'b0)) latch2 (
        .tick(tick), .clear(1'b0), .clock(clock), .d(master0), .q(slave0));
    cml_latch #(.TRANSPARENT(1'b1)) latch3 (
        .tick(tick), .clear(1'b0), .clock(clock), .d(slave0), .q(out0));

    // Sample on the rising edge (out1)
    cml_latch #(.TRANSPARENT(1'b0)) latch4 (
        .tick(tick), .clear(1'b0), .clock(clock), .d(d), .q(master1));
    cml_latch #(.TRANSPARENT(1'b1)) latch5 (
        .tick(tick), .clear(1'b0), .clock(clock), .d(master1), .q(out1));

endmodule
