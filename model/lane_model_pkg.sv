// Lane model constants and parameter file

package lane_model_pkg;

    // Time grid
    localparam int  POINTS_PER_UI    = 8;
    localparam real BIT_RATE_HZ      = 16.0e9;
    localparam real UI_S             = 1.0 / BIT_RATE_HZ;
    localparam real GRID_STEP_S      = UI_S / POINTS_PER_UI;
    localparam int  MAX_DELAY_POINTS = 254;
    localparam int  DELAY_LINE       = 256;

    localparam int  DAC_CODES        = 128;
    localparam real PI               = 3.14159265358979323846;

    // Scalar keys of the parameter file
    localparam int GAIN_OHM    = 0;
    localparam int POLE1_HZ    = 1;
    localparam int POLE2_HZ    = 2;
    localparam int DELAY_S     = 3;
    localparam int LIMIT_V     = 4;
    localparam int OFFSET_V    = 5;
    localparam int NOISE_V_RMS = 6;
    localparam int DAC_STEP_V  = 7;
    localparam int SCALAR_KEYS = 8;

    // Largest mean DAC step error against dac_step_v
    localparam real STEP_TOLERANCE = 0.1;

    function automatic string scalar_name(int key);
        case (key)
            GAIN_OHM:    return "gain_ohm";
            POLE1_HZ:    return "pole1_hz";
            POLE2_HZ:    return "pole2_hz";
            DELAY_S:     return "delay_s";
            LIMIT_V:     return "limit_v";
            OFFSET_V:    return "offset_v";
            NOISE_V_RMS: return "noise_v_rms";
            DAC_STEP_V:  return "dac_step_v";
            default:     return "";
        endcase
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    // Accept [sign] digits [. digits] [e [sign] digits], with digits on one side of the point
    function automatic bit is_number(string text);
        int  i;
        int  mantissa_digits;
        int  exponent_digits;
        i = 0;
        mantissa_digits = 0;
        exponent_digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            mantissa_digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                mantissa_digits++;
            end
        end
        if (mantissa_digits == 0) return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0 || exponent_digits > 3) return 1'b0;
        end
        return i == text.len();
    endfunction

    // Return the table index of a dac_threshold_v_N key, or -1
    function automatic int table_index(string name);
        int index;
        index = -1;
        if (name.len() < 17 || name.len() > 19) return -1;
        if (name.substr(0, 15) != "dac_threshold_v_") return -1;
        if ($sscanf(name.substr(16, name.len() - 1), "%d", index) != 1) return -1;
        if (index < 0 || index >= DAC_CODES) return -1;
        if ($sformatf("dac_threshold_v_%0d", index) != name) return -1;
        return index;
    endfunction

    function automatic int scalar_index(string name);
        for (int key = 0; key < SCALAR_KEYS; key++)
            if (scalar_name(key) == name) return key;
        return -1;
    endfunction

    // Read and check the parameter file, stopping the run on any fault
    task automatic read_parameters(input string path,
                                   output real scalars [SCALAR_KEYS],
                                   output real thresholds [DAC_CODES]);
        int    file;
        int    line_number;
        int    key;
        int    index;
        string line;
        string name;
        string value;
        string extra;
        real   number;
        bit    scalar_seen [SCALAR_KEYS];
        bit    table_seen [DAC_CODES];
        real   mean_step;

        foreach (scalar_seen[k]) scalar_seen[k] = 1'b0;
        foreach (table_seen[k]) table_seen[k] = 1'b0;
        foreach (scalars[k]) scalars[k] = 0.0;
        foreach (thresholds[k]) thresholds[k] = 0.0;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model parameters: cannot open '%s'", path);

        // Read name value lines
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            name  = "";
            value = "";
            extra = "";
            void'($sscanf(line, "%s %s %s", name, value, extra));
            if (name == "" || name[0] == "#") continue;
            if (value == "" || extra != "")
                $fatal(1, "model parameters: %s line %0d is not 'name value'", path, line_number);
            if (!is_number(value))
                $fatal(1, "model parameters: %s line %0d: '%s' is not a number", path, line_number, value);
            void'($sscanf(value, "%g", number));

            key   = scalar_index(name);
            index = table_index(name);
            if (key >= 0) begin
                if (scalar_seen[key])
                    $fatal(1, "model parameters: %s line %0d repeats %s", path, line_number, name);
                scalar_seen[key] = 1'b1;
                scalars[key]     = number;
            end else if (index >= 0) begin
                if (table_seen[index])
                    $fatal(1, "model parameters: %s line %0d repeats %s", path, line_number, name);
                table_seen[index] = 1'b1;
                thresholds[index] = number;
            end else begin
                $fatal(1, "model parameters: %s line %0d: unknown key '%s'", path, line_number, name);
            end
        end
        $fclose(file);

        // Check that every key is present
        for (int k = 0; k < SCALAR_KEYS; k++)
            if (!scalar_seen[k]) $fatal(1, "model parameters: %s has no %s", path, scalar_name(k));
        for (int k = 0; k < DAC_CODES; k++)
            if (!table_seen[k]) $fatal(1, "model parameters: %s has no dac_threshold_v_%0d", path, k);

        // Check ranges
        if (!(scalars[GAIN_OHM] > 0.0)) $fatal(1, "model parameters: gain_ohm must be positive");
        if (!(scalars[POLE1_HZ] > 0.0) || !(scalars[POLE2_HZ] > 0.0))
            $fatal(1, "model parameters: pole1_hz and pole2_hz must be positive");
        if (!(scalars[DELAY_S] >= 0.0) || scalars[DELAY_S] > MAX_DELAY_POINTS * GRID_STEP_S)
            $fatal(1, "model parameters: delay_s must lie in 0 to %g s", MAX_DELAY_POINTS * GRID_STEP_S);
        if (!(scalars[LIMIT_V] > 0.0)) $fatal(1, "model parameters: limit_v must be positive");
        if (!(scalars[OFFSET_V] > -1.0 && scalars[OFFSET_V] < 1.0))
            $fatal(1, "model parameters: offset_v must lie within 1 V of zero");
        if (!(scalars[NOISE_V_RMS] >= 0.0)) $fatal(1, "model parameters: noise_v_rms must not be negative");
        if (!(scalars[DAC_STEP_V] > 0.0)) $fatal(1, "model parameters: dac_step_v must be positive");

        // Check the DAC table rises and matches its mean step
        for (int k = 1; k < DAC_CODES; k++)
            if (!(thresholds[k] > thresholds[k - 1]))
                $fatal(1, "model parameters: dac_threshold_v_%0d does not rise above code %0d", k, k - 1);
        mean_step = (thresholds[DAC_CODES - 1] - thresholds[0]) / (DAC_CODES - 1);
        if (mean_step > scalars[DAC_STEP_V] * (1.0 + STEP_TOLERANCE)
                || mean_step < scalars[DAC_STEP_V] * (1.0 - STEP_TOLERANCE))
            $fatal(1, "model parameters: the table's mean step %g V differs from dac_step_v %g V by over %0d%%",
                   mean_step, scalars[DAC_STEP_V], int'(STEP_TOLERANCE * 100));
    endtask

    // Step the two-pole cascade over h seconds with its input held
    // x1' = w1 (u - x1), x2' = w2 (x1 - x2), exact for a constant u.
    function automatic void hold_step(input real w1, input real w2, input real h,
                                      output real phi11, output real phi21, output real phi22,
                                      output real gamma1, output real gamma2);
        real a1;
        real a2;
        a1 = $exp(-w1 * h);
        a2 = $exp(-w2 * h);
        phi11  = a1;
        phi22  = a2;
        gamma1 = 1.0 - a1;

        // Take the repeated-pole limit when the poles nearly coincide
        if ((w2 - w1) > 1e-9 * w1 || (w1 - w2) > 1e-9 * w1) begin
            phi21  = w2 * (a1 - a2) / (w2 - w1);
            gamma2 = 1.0 - (w2 * a1 - w1 * a2) / (w2 - w1);
        end else begin
            phi21  = w1 * h * a1;
            gamma2 = 1.0 - (1.0 + w1 * h) * a1;
        end
    endfunction

    // Split a delay into whole grid points and a fraction of one
    function automatic int delay_points(real delay_s);
        real points;
        points = delay_s / GRID_STEP_S;
        if (points - $floor(points) > 1.0 - 1e-9) return int'($floor(points)) + 1;
        return int'($floor(points));
    endfunction

    function automatic real delay_fraction(real delay_s);
        real fraction;
        fraction = delay_s / GRID_STEP_S - delay_points(delay_s);
        return (fraction > 0.0) ? fraction : 0.0;
    endfunction

    // Find the grid point where the response to one bit, starting at point 0, peaks
    function automatic int pulse_peak(real pole1_hz, real pole2_hz, real delay_s);
        real w1;
        real w2;
        real fraction;
        int  whole;
        real a11, a21, a22, ag1, ag2;
        real b11, b21, b22, bg1, bg2;
        real x1, x2, y1, y2;
        real older, newer;
        real best;
        int  best_point;
        w1       = 2.0 * PI * pole1_hz;
        w2       = 2.0 * PI * pole2_hz;
        whole    = delay_points(delay_s);
        fraction = delay_fraction(delay_s);
        hold_step(w1, w2, fraction * GRID_STEP_S, a11, a21, a22, ag1, ag2);
        hold_step(w1, w2, (1.0 - fraction) * GRID_STEP_S, b11, b21, b22, bg1, bg2);
        x1 = 0.0;
        x2 = 0.0;
        best = 0.0;
        best_point = 0;
        for (int n = 1; n <= MAX_DELAY_POINTS + 64 * POINTS_PER_UI; n++) begin
            older = (n - 2 - whole >= 0 && n - 2 - whole < POINTS_PER_UI) ? 1.0 : 0.0;
            newer = (n - 1 - whole >= 0 && n - 1 - whole < POINTS_PER_UI) ? 1.0 : 0.0;
            y1 = a11 * x1 + ag1 * older;
            y2 = a21 * x1 + a22 * x2 + ag2 * older;
            x1 = b11 * y1 + bg1 * newer;
            x2 = b21 * y1 + b22 * y2 + bg2 * newer;
            if (x2 > best) begin
                best       = x2;
                best_point = n;
            end
        end
        return best_point;
    endfunction

endpackage
