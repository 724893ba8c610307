// Calibration step that lowers the code on too many ones
module trim_cal_reversed;
    always_comb begin
        stepped_code = code;
        if (!above_half && code != 7'd127) stepped_code = code + 7'd1;
        if (above_half && code != 7'd0)  stepped_code = code - 7'd1;
    end
endmodule
