// Reset test of the logic top

module reset_tb;

    logic         clk = 1'b0;
    logic         rst_n;
    logic [127:0] word;
    logic         bias_ok;
    logic [4:0]   reg_address;
    logic [15:0]  reg_write_data;
    logic         reg_write_enable;
    logic [15:0]  reg_read_data;
    logic [6:0]   code0;
    logic [6:0]   code1;
    logic [6:0]   code2;
    logic [6:0]   code3;
    logic [6:0]   code4;
    logic [6:0]   code5;
    logic [1:0]   sel_even;
    logic [1:0]   sel_odd;

    logic [61:0]  outputs;
    logic [61:0]  unknown;

    always #4 clk = ~clk;

    mazvote_logic dut (.*);

    assign outputs = {reg_read_data, code0, code1, code2, code3, code4, code5, sel_even, sel_odd};

    // Mark every output bit that is not 0 or 1
    task automatic sample(input string when);
        for (integer i = 0; i < 62; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        $display("  %s: %0d unknown output bits so far", when, $countones(unknown));
    endtask

    initial begin
        unknown          = '0;
        rst_n            = 1'b1;
        word             = {4{32'hA5C3_0F96}};
        bias_ok          = 1'b0;
        reg_address      = 5'h00;
        reg_write_data   = 16'h0000;
        reg_write_enable = 1'b0;

        // Assert reset with the clock running
        #3;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        sample("in reset");

        // Release and let the synchroniser finish
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        sample("after release");

        // Read every address
        for (integer where = 0; where < 32; where++) begin
            reg_address = 5'(where);
            @(posedge clk);
            #1;
            for (integer i = 46; i < 62; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        end
        sample("after reading every address");

        $display("reset_unknown_outputs = %0d", $countones(unknown));
        if (unknown != '0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
