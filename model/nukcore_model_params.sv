// ----------------------------------------------------------------------------
// nukcore_model_params.sv   block parameters of the model and their reader
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

package nukcore_model_params;

    localparam int SCALARS   = 21;
    localparam int BANDS     = 16;
    localparam int DAC_BITS  = 11;
    localparam int DAC_UNITS = 8;
    localparam int RING_KEYS = SCALARS + 3 * BANDS;
    localparam int DAC_KEYS  = 1 + DAC_BITS + DAC_UNITS;
    localparam int KEYS      = RING_KEYS + DAC_KEYS;

    // ------------------------------------------------------------------------
    // Values in SI units
    // ------------------------------------------------------------------------
    real vdd_v;
    real temp_c;
    real kp_hz_per_v;
    real kp_pole_hz;
    real vbp_v;
    real r_prop_ohm;
    real c_ripple_f;
    real icp_unit_up_a;
    real icp_unit_dn_a;
    real cp_charge_c;
    real cp_leak_a;
    real pfd_reset_s;
    real pfd_delay_s;
    real bbpd_offset_s;
    real bbpd_window_s;
    real pfd_early_offset_s;
    real div_delay_s;
    real bias_start_s;
    real drift_temp_per_k;
    real drift_vdd_per_v;
    real ring_jitter_s;

    // Ring frequency at codes 0, 1024 and 2047 of each band
    real ring_hz [BANDS][3];

    // DAC weights in LSB of the nominal DAC, the offset against its zero code.
    // The keys are optional as a group, and without them the DAC is ideal.
    real dac_offset_lsb;
    real dac_bit_lsb  [DAC_BITS];
    real dac_unit_lsb [DAC_UNITS];

    bit loaded = 1'b0;

    // Ring start after the bias has settled, set by the testbench and not a
    // block figure. It moves the ring's first edge against the reference.
    real ring_start_delay_s = 0.0;

    // Scale of every ring frequency in the table, set by the testbench. It
    // moves the lock code without a file of its own.
    real ring_table_scale = 1.0;

    // Callers pass $realtime (ns), because Verilator 5 rounds $realtime to
    // whole units when it is scaled in place.
    function automatic real seconds(input real nanoseconds);
        return 1.0e-9 * nanoseconds;
    endfunction

    // ------------------------------------------------------------------------
    // Key table
    // ------------------------------------------------------------------------
    function automatic string scalar_key(input int index);
        case (index)
            0:       return "vdd_v";
            1:       return "temp_c";
            2:       return "kp_hz_per_v";
            3:       return "kp_pole_hz";
            4:       return "vbp_v";
            5:       return "r_prop_ohm";
            6:       return "c_ripple_f";
            7:       return "icp_unit_up_a";
            8:       return "icp_unit_dn_a";
            9:       return "cp_charge_c";
            10:      return "cp_leak_a";
            11:      return "pfd_reset_s";
            12:      return "pfd_delay_s";
            13:      return "bbpd_offset_s";
            14:      return "bbpd_window_s";
            15:      return "pfd_early_offset_s";
            16:      return "div_delay_s";
            17:      return "bias_start_s";
            18:      return "drift_temp_per_k";
            19:      return "drift_vdd_per_v";
            20:      return "ring_jitter_s";
            default: return "";
        endcase
    endfunction

    function automatic void set_scalar(input int index, input real value);
        case (index)
            0:  vdd_v              = value;
            1:  temp_c             = value;
            2:  kp_hz_per_v        = value;
            3:  kp_pole_hz         = value;
            4:  vbp_v              = value;
            5:  r_prop_ohm         = value;
            6:  c_ripple_f         = value;
            7:  icp_unit_up_a      = value;
            8:  icp_unit_dn_a      = value;
            9:  cp_charge_c        = value;
            10: cp_leak_a          = value;
            11: pfd_reset_s        = value;
            12: pfd_delay_s        = value;
            13: bbpd_offset_s      = value;
            14: bbpd_window_s      = value;
            15: pfd_early_offset_s = value;
            16: div_delay_s        = value;
            17: bias_start_s       = value;
            18: drift_temp_per_k   = value;
            19: drift_vdd_per_v    = value;
            20: ring_jitter_s      = value;
            default: ;
        endcase
    endfunction

    // Code column of a ring key: 0, 1 or 2, or -1
    function automatic int code_column(input string digits);
        if (digits == "0000") return 0;
        if (digits == "1024") return 1;
        if (digits == "2047") return 2;
        return -1;
    endfunction

    function automatic string code_digits(input int column);
        case (column)
            0:       return "0000";
            1:       return "1024";
            default: return "2047";
        endcase
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic string dac_key(input int index);
        if (index == RING_KEYS)
            return "dac_offset_lsb";
        if (index <= RING_KEYS + DAC_BITS)
            return $sformatf("dac_bit_lsb_%02d", index - RING_KEYS - 1);
        return $sformatf("dac_unit_lsb_%0d", index - RING_KEYS - 1 - DAC_BITS);
    endfunction

    function automatic void set_dac(input int index, input real value);
        if (index == RING_KEYS)
            dac_offset_lsb = value;
        else if (index <= RING_KEYS + DAC_BITS)
            dac_bit_lsb[index - RING_KEYS - 1] = value;
        else
            dac_unit_lsb[index - RING_KEYS - 1 - DAC_BITS] = value;
    endfunction

    // Index 0 .. KEYS-1 of a key, or -1 when it is not a key of the file
    function automatic int key_index(input string key);
        int band;
        int column;

        for (int index = 0; index < SCALARS; index++)
            if (key == scalar_key(index))
                return index;
        for (int index = RING_KEYS; index < KEYS; index++)
            if (key == dac_key(index))
                return index;

        if (key.len() != 17 || key.substr(0, 8) != "ring_hz_b" || key.substr(11, 12) != "_c")
            return -1;
        if (!is_digit(key[9]) || !is_digit(key[10]))
            return -1;
        band   = 10 * (int'(key[9]) - 48) + (int'(key[10]) - 48);
        column = code_column(key.substr(13, 16));
        if (band >= BANDS || column < 0)
            return -1;
        return SCALARS + 3 * band + column;
    endfunction

    function automatic string key_name(input int index);
        int band;

        if (index < SCALARS)
            return scalar_key(index);
        if (index >= RING_KEYS)
            return dac_key(index);
        band = (index - SCALARS) / 3;
        return $sformatf("ring_hz_b%02d_c%s", band, code_digits((index - SCALARS) % 3));
    endfunction

    // ------------------------------------------------------------------------
    // Number and line parsing
    // ------------------------------------------------------------------------
    // Accepts [sign] digits [. digits] [e [sign] digits] with at least one digit
    // in the mantissa. atoreal alone would read "4x" as 4 and "x" as 0.
    function automatic bit is_number(input string text);
        int  position = 0;
        int  digits   = 0;

        if (text.len() == 0)
            return 1'b0;
        if (text[0] == "+" || text[0] == "-")
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    // Splits a line into words; the third holds any word after the second
    task automatic split_line(input string line, output int words, output string first,
                              output string second, output string third);
        int position = 0;
        int start;
        string word;

        words  = 0;
        first  = "";
        second = "";
        third  = "";
        while (position < line.len()) begin
            while (position < line.len() && is_space(line[position]))
                position++;
            if (position >= line.len())
                break;
            start = position;
            while (position < line.len() && !is_space(line[position]))
                position++;
            word = line.substr(start, position - 1);
            case (words)
                0:       first  = word;
                1:       second = word;
                default: third  = word;
            endcase
            words++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Reader
    // ------------------------------------------------------------------------
    // Counts the errors in errors; each is printed with its file and line.
    task automatic read_file(input string file, output int errors);
        int    handle;
        int    line_number = 0;
        int    words;
        int    index;
        string line;
        string key;
        string value;
        string rest;
        bit    seen [KEYS];
        int    dac_given;

        errors = 0;
        for (int i = 0; i < KEYS; i++)
            seen[i] = 1'b0;

        // ideal DAC unless the file gives its weights
        dac_offset_lsb = 0.0;
        for (int bit_index = 0; bit_index < DAC_BITS; bit_index++)
            dac_bit_lsb[bit_index] = real'(1 << bit_index);
        for (int unit = 0; unit < DAC_UNITS; unit++)
            dac_unit_lsb[unit] = 1.0;

        handle = $fopen(file, "r");
        if (handle == 0) begin
            $display("params: cannot open %s", file);
            errors = 1;
            return;
        end

        while ($fgets(line, handle) > 0) begin
            line_number++;
            split_line(line, words, key, value, rest);
            if (words == 0 || key[0] == "#")
                continue;
            index = key_index(key);
            if (index < 0) begin
                $display("params: %s:%0d: unknown key %s", file, line_number, key);
                errors++;
            end else if (words != 2 || !is_number(value)) begin
                $display("params: %s:%0d: %s needs one number", file, line_number, key);
                errors++;
            end else if (seen[index]) begin
                $display("params: %s:%0d: %s given twice", file, line_number, key);
                errors++;
            end else begin
                seen[index] = 1'b1;
                if (index < SCALARS)
                    set_scalar(index, value.atoreal());
                else if (index < RING_KEYS)
                    ring_hz[(index - SCALARS) / 3][(index - SCALARS) % 3] = value.atoreal();
                else
                    set_dac(index, value.atoreal());
            end
        end
        $fclose(handle);

        dac_given = 0;
        for (int i = RING_KEYS; i < KEYS; i++)
            dac_given += int'(seen[i]);
        for (int i = 0; i < KEYS; i++)
            if (!seen[i] && (i < RING_KEYS || dac_given > 0)) begin
                $display("params: %s: missing key %s", file, key_name(i));
                errors++;
            end
        if (errors == 0)
            errors = check_ranges(file);

        loaded = errors == 0;
    endtask

    // Values that would stall or break the model
    function automatic int require(input string file, input bit ok, input string key, input string rule);
        if (ok)
            return 0;
        $display("params: %s: %s must be %s", file, key, rule);
        return 1;
    endfunction

    function automatic int check_ranges(input string file);
        int errors = 0;

        for (int band = 0; band < BANDS; band++)
            for (int column = 0; column < 3; column++)
                errors += require(file, ring_hz[band][column] > 0.0,
                                  key_name(SCALARS + 3 * band + column), "positive");
        errors += require(file, vdd_v > 0.0,          "vdd_v",         "positive");
        errors += require(file, kp_hz_per_v > 0.0,    "kp_hz_per_v",   "positive");
        errors += require(file, kp_pole_hz > 0.0,     "kp_pole_hz",    "positive");
        errors += require(file, r_prop_ohm > 0.0,     "r_prop_ohm",    "positive");
        errors += require(file, c_ripple_f > 0.0,     "c_ripple_f",    "positive");
        errors += require(file, icp_unit_up_a > 0.0,  "icp_unit_up_a", "positive");
        errors += require(file, icp_unit_dn_a > 0.0,  "icp_unit_dn_a", "positive");
        errors += require(file, pfd_reset_s > 0.0,    "pfd_reset_s",   "positive");
        errors += require(file, pfd_delay_s >= 0.0,   "pfd_delay_s",   "zero or more");
        errors += require(file, bbpd_window_s >= 0.0, "bbpd_window_s", "zero or more");
        errors += require(file, div_delay_s >= 0.0,   "div_delay_s",   "zero or more");
        errors += require(file, bias_start_s >= 0.0,  "bias_start_s",  "zero or more");
        errors += require(file, ring_jitter_s >= 0.0, "ring_jitter_s", "zero or more");
        for (int bit_index = 0; bit_index < DAC_BITS; bit_index++)
            errors += require(file, dac_bit_lsb[bit_index] > 0.0, dac_key(RING_KEYS + 1 + bit_index), "positive");
        for (int unit = 0; unit < DAC_UNITS; unit++)
            errors += require(file, dac_unit_lsb[unit] > 0.0, dac_key(RING_KEYS + 1 + DAC_BITS + unit), "positive");
        return errors;
    endfunction

endpackage
