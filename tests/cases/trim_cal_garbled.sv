// Calibration step on the ones share in one direction only
module trim_cal_garbled;
    always_comb begin
        stepped_code = code;
        if (above_half && code != 7'd127) stepped_code = code + 7'd1;
    end
endmodule
