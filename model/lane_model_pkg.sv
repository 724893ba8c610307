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

    // Scalar keys of the parameter file, those the model uses first
    localparam int GAIN_OHM    = 0;
    localparam int POLE_HZ     = 1;
    localparam int POLE_Q      = 2;
    localparam int DELAY_S     = 3;
    localparam int LIMIT_V     = 4;
    localparam int LIMIT_ORDER = 5;
    localparam int OFFSET_V    = 6;
    localparam int NOISE_V_RMS = 7;
    localparam int DAC_STEP_V  = 8;
    localparam int USED_KEYS   = 9;

    // Further keys of the model fit, read and checked as numbers but not used
    localparam int SUBRECEIVER_COPIES = 9;
    localparam int PHOTOCURRENT_SHARE = 10;
    localparam int SCALAR_KEYS        = 27;

    // Largest mean DAC step error against dac_step_v
    localparam real STEP_TOLERANCE = 0.1;

    // Largest error of a six-digit photocurrent_share
    localparam real SHARE_TOLERANCE = 1e-5;

    function automatic string scalar_name(int key);
        case (key)
            GAIN_OHM:           return "gain_ohm";
            POLE_HZ:            return "pole_hz";
            POLE_Q:             return "pole_q";
            DELAY_S:            return "delay_s";
            LIMIT_V:            return "limit_v";
            LIMIT_ORDER:        return "limit_order";
            OFFSET_V:           return "offset_v";
            NOISE_V_RMS:        return "noise_v_rms";
            DAC_STEP_V:         return "dac_step_v";
            SUBRECEIVER_COPIES: return "subreceiver_copies";
            PHOTOCURRENT_SHARE: return "photocurrent_share";
            11:                 return "linear_fit_error";
            12:                 return "linear_fit_error_max";
            13:                 return "linear_ac_error";
            14:                 return "midband_ohm";
            15:                 return "limit_fit_error_v";
            16:                 return "limit_fit_error_max_v";
            17:                 return "limit_range_v";
            18:                 return "scan_photocurrent_a";
            19:                 return "offset_scan_v";
            20:                 return "noise_input_a_rms";
            21:                 return "noise_low_hz";
            22:                 return "noise_high_hz";
            23:                 return "sampler_clock_to_output_s";
            24:                 return "demux1_clock_to_output_s";
            25:                 return "demux2_clock_to_output_s";
            26:                 return "dac_step_max_v";
            default:            return "";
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

        // Check that every key the model uses is present
        for (int k = 0; k < USED_KEYS; k++)
            if (!scalar_seen[k]) $fatal(1, "model parameters: %s has no %s", path, scalar_name(k));
        for (int k = 0; k < DAC_CODES; k++)
            if (!table_seen[k]) $fatal(1, "model parameters: %s has no dac_threshold_v_%0d", path, k);

        // Check ranges
        if (!(scalars[GAIN_OHM] > 0.0)) $fatal(1, "model parameters: gain_ohm must be positive");
        if (!(scalars[POLE_HZ] > 0.0)) $fatal(1, "model parameters: pole_hz must be positive");
        if (!(scalars[POLE_Q] > 0.0)) $fatal(1, "model parameters: pole_q must be positive");
        if (!(scalars[DELAY_S] >= 0.0) || scalars[DELAY_S] > MAX_DELAY_POINTS * GRID_STEP_S)
            $fatal(1, "model parameters: delay_s must lie in 0 to %g s", MAX_DELAY_POINTS * GRID_STEP_S);
        if (!(scalars[LIMIT_V] > 0.0)) $fatal(1, "model parameters: limit_v must be positive");
        if (!(scalars[LIMIT_ORDER] > 0.0)) $fatal(1, "model parameters: limit_order must be positive");
        if (!(scalars[OFFSET_V] > -1.0 && scalars[OFFSET_V] < 1.0))
            $fatal(1, "model parameters: offset_v must lie within 1 V of zero");
        if (!(scalars[NOISE_V_RMS] >= 0.0)) $fatal(1, "model parameters: noise_v_rms must not be negative");
        if (!(scalars[DAC_STEP_V] > 0.0)) $fatal(1, "model parameters: dac_step_v must be positive");

        // Check the sub-receiver count where the fit gives it
        if (scalar_seen[SUBRECEIVER_COPIES] && scalars[SUBRECEIVER_COPIES] != 3.0)
            $fatal(1, "model parameters: subreceiver_copies must be 3");
        if (scalar_seen[PHOTOCURRENT_SHARE] && (scalars[PHOTOCURRENT_SHARE] > 1.0 / 3.0 + SHARE_TOLERANCE
                                                || scalars[PHOTOCURRENT_SHARE] < 1.0 / 3.0 - SHARE_TOLERANCE))
            $fatal(1, "model parameters: photocurrent_share must be one third");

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

    // Step the pole pair over h seconds with its input held
    // x1' = w0 x2, x2' = w0 (u - x1) - (w0 / q) x2, with the output x1; exact for a constant u.
    // exp(A h) = exp(-sigma h) (c I + s (A + sigma I)), with c and s from cosh or cos.
    function automatic void hold_step(input real w0, input real q, input real h,
                                      output real phi11, output real phi12,
                                      output real phi21, output real phi22,
                                      output real gamma1, output real gamma2);
        real sigma;
        real argument;
        real root;
        real c;
        real s;
        real decay;
        sigma    = w0 / (2.0 * q);
        argument = (sigma * sigma - w0 * w0) * h * h;

        // Take the series near critical damping
        if (argument > 1e-6) begin
            root = $sqrt(argument);
            c    = $cosh(root);
            s    = h * $sinh(root) / root;
        end else if (argument < -1e-6) begin
            root = $sqrt(-argument);
            c    = $cos(root);
            s    = h * $sin(root) / root;
        end else begin
            c    = 1.0 + argument / 2.0 + argument * argument / 24.0;
            s    = h * (1.0 + argument / 6.0 + argument * argument / 120.0);
        end
        decay  = $exp(-sigma * h);
        phi11  = decay * (c + sigma * s);
        phi12  = decay * w0 * s;
        phi21  = -decay * w0 * s;
        phi22  = decay * (c - sigma * s);
        gamma1 = 1.0 - phi11;
        gamma2 = -phi21;
    endfunction

    // Limit with a knee of adjustable sharpness
    function automatic real knee(input real linear, input real limit_v, input real order);
        real ratio;
        ratio = (linear < 0.0 ? -linear : linear) / limit_v;
        return linear / $pow(1.0 + $pow(ratio, order), 1.0 / order);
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
    function automatic int pulse_peak(real pole_hz, real pole_q, real delay_s);
        real w0;
        real fraction;
        int  whole;
        real a11, a12, a21, a22, ag1, ag2;
        real b11, b12, b21, b22, bg1, bg2;
        real x1, x2, y1, y2;
        real older, newer;
        real best;
        int  best_point;
        w0       = 2.0 * PI * pole_hz;
        whole    = delay_points(delay_s);
        fraction = delay_fraction(delay_s);
        hold_step(w0, pole_q, fraction * GRID_STEP_S, a11, a12, a21, a22, ag1, ag2);
        hold_step(w0, pole_q, (1.0 - fraction) * GRID_STEP_S, b11, b12, b21, b22, bg1, bg2);
        x1 = 0.0;
        x2 = 0.0;
        best = 0.0;
        best_point = 0;
        for (int n = 1; n <= MAX_DELAY_POINTS + 64 * POINTS_PER_UI; n++) begin
            older = (n - 2 - whole >= 0 && n - 2 - whole < POINTS_PER_UI) ? 1.0 : 0.0;
            newer = (n - 1 - whole >= 0 && n - 1 - whole < POINTS_PER_UI) ? 1.0 : 0.0;
            y1 = a11 * x1 + a12 * x2 + ag1 * older;
            y2 = a21 * x1 + a22 * x2 + ag2 * older;
            x1 = b11 * y1 + b12 * y2 + bg1 * newer;
            x2 = b21 * y1 + b22 * y2 + bg2 * newer;
            if (x1 > best) begin
                best       = x1;
                best_point = n;
            end
        end
        return best_point;
    endfunction

endpackage
