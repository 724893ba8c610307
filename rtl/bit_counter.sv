// Population count tree

module bit_counter #(
    parameter int WIDTH = 128,
    parameter int LEVELS = $clog2(WIDTH)
) (
    input  logic [WIDTH-1:0]  bits,
    output logic [LEVELS:0]   count
);

    // Add neighbouring counts one level at a time
    for (genvar level = 0; level <= LEVELS; level++) begin : tree
        localparam int ENTRIES = WIDTH >> level;
        logic [ENTRIES*(level+1)-1:0] sums;

        if (level == 0) begin : leaves
            assign sums = bits;
        end else begin : adders
            for (genvar i = 0; i < ENTRIES; i++) begin : pair
                assign sums[i*(level+1) +: level+1] =
                    (level+1)'(tree[level-1].sums[2*i*level +: level])
                  + (level+1)'(tree[level-1].sums[(2*i+1)*level +: level]);
            end
        end
    end

    assign count = tree[LEVELS].sums;

endmodule
