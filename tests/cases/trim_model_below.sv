// Comparison that decides a one below the threshold
module trim_model_below;
    always @(posedge tick) begin
        compare_even <= input_v + sampler_offset_even_v < dac_threshold_v[code_even];
        compare_odd  <= input_v + sampler_offset_odd_v < dac_threshold_v[code_odd];
    end
endmodule
