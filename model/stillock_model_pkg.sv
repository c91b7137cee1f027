// ----------------------------------------------------------------------------
// stillock_model_pkg.sv    model parameters read from the parameter file
// ----------------------------------------------------------------------------
package stillock_model_pkg;

    // ------------------------------------------------------------------------
    // Fixed constants
    // ------------------------------------------------------------------------
    localparam real F_REF     = 50e6;
    localparam int  N_DIV     = 16;
    localparam int  MAX_TEMPS = 12;
    localparam int  BANDS     = 8;
    localparam real R_PRESET  = 2e3;     // preset transmission gate
    localparam real T_RESET   = 250e-12; // PFD reset delay
    localparam real T_DIVIDER = 0.4e-9;  // divider chain clock to output

    // ------------------------------------------------------------------------
    // Tables, each against temperature
    // ------------------------------------------------------------------------
    typedef struct {
        int  count;
        real temp  [MAX_TEMPS];
        real value [MAX_TEMPS][11];
    } table_t;

    real    vdd;
    real    vl, vmid, vh;
    real    mismatch;
    real    hyst;
    real    leak;
    table_t icp_table;
    table_t filter_table;    // R1 C1 C2 R3 C3
    table_t flag_table;
    table_t band_table [BANDS];
    table_t slow_table;
    table_t fast_table;
    table_t wake_time_table;   // times after en, s
    table_t wake_ratio_table;  // frequency there over the final frequency
    bit     seen_vdd, seen_window, seen_hyst, seen_leak;

    // ------------------------------------------------------------------------
    // Interpolation in temperature, end values held
    // ------------------------------------------------------------------------
    function automatic real lookup(const ref table_t t, input int column, input real temp_c);
        int  i;
        real share;
        if (t.count == 1 || temp_c <= t.temp[0])
            return t.value[0][column];
        if (temp_c >= t.temp[t.count - 1])
            return t.value[t.count - 1][column];
        for (i = 0; i < t.count - 2; i++)
            if (temp_c < t.temp[i + 1])
                break;
        share = (temp_c - t.temp[i]) / (t.temp[i + 1] - t.temp[i]);
        return t.value[i][column] + share * (t.value[i + 1][column] - t.value[i][column]);
    endfunction

    function automatic void add_row(ref table_t t, input real temp_c, input real row [11]);
        int i;
        if (t.count == MAX_TEMPS)
            $fatal(1, "model parameters: more than %0d temperatures in one record", MAX_TEMPS);
        // Kept in rising temperature
        i = t.count;
        while (i > 0 && t.temp[i - 1] > temp_c) begin
            t.temp[i]  = t.temp[i - 1];
            t.value[i] = t.value[i - 1];
            i--;
        end
        t.temp[i]  = temp_c;
        t.value[i] = row;
        t.count++;
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    function automatic void read_params(input string path);
        int    fd, got, line_number, band;
        string line, key;
        real   v [13];
        real   row [11];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model parameters: cannot open %s", path);
        mismatch = 0.0;
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            got = $fgets(line, fd);
            if (got == 0)
                break;
            line_number++;
            key = "";
            got = $sscanf(line, "%s", key);
            if (got < 1 || key.len() == 0 || key.substr(0, 0) == "#")
                continue;
            foreach (v[i]) v[i] = 0.0;
            foreach (row[i]) row[i] = 0.0;
            got = split_values(line, v, line_number);
            case (key)
                "vdd": begin
                    expect_fields(key, got, 1, line_number);
                    vdd = v[0];
                    seen_vdd = 1;
                end
                "window": begin
                    expect_fields(key, got, 3, line_number);
                    vl = v[0];
                    vmid = v[1];
                    vh = v[2];
                    seen_window = 1;
                end
                "icp": begin
                    expect_fields(key, got, 2, line_number);
                    row[0] = v[1];
                    add_row(icp_table, v[0], row);
                end
                "mismatch": begin
                    expect_fields(key, got, 1, line_number);
                    mismatch = v[0];
                end
                "filter": begin
                    expect_fields(key, got, 6, line_number);
                    for (int i = 0; i < 5; i++) row[i] = v[i + 1];
                    add_row(filter_table, v[0], row);
                end
                "t_flag": begin
                    expect_fields(key, got, 2, line_number);
                    row[0] = v[1];
                    add_row(flag_table, v[0], row);
                end
                "hyst": begin
                    expect_fields(key, got, 1, line_number);
                    hyst = v[0];
                    seen_hyst = 1;
                end
                "leak": begin
                    expect_fields(key, got, 1, line_number);
                    leak = v[0];
                    seen_leak = 1;
                end
                "band": begin
                    expect_fields(key, got, 5, line_number);
                    band = int'(v[0]);
                    if (band < 0 || band >= BANDS || real'(band) != v[0])
                        $fatal(1, "model parameters: line %0d: band %g out of range", line_number, v[0]);
                    for (int i = 0; i < 3; i++) row[i] = v[i + 2];
                    add_row(band_table[band], v[1], row);
                end
                "step_slow", "step_fast": begin
                    expect_fields(key, got, 12, line_number);
                    for (int i = 0; i < 11; i++) row[i] = v[i + 1];
                    for (int i = 1; i < 11; i++)
                        if (row[i] < row[i - 1])
                            $fatal(1, "model parameters: line %0d: step times must not fall", line_number);
                    if (key == "step_slow") add_row(slow_table, v[0], row);
                    else                    add_row(fast_table, v[0], row);
                end
                "wake_time", "wake_ratio": begin
                    expect_fields(key, got, 12, line_number);
                    for (int i = 0; i < 11; i++) row[i] = v[i + 1];
                    if (key == "wake_time") begin
                        for (int i = 1; i < 11; i++)
                            if (row[i] <= row[i - 1])
                                $fatal(1, "model parameters: line %0d: wake times must rise", line_number);
                        add_row(wake_time_table, v[0], row);
                    end else begin
                        add_row(wake_ratio_table, v[0], row);
                    end
                end
                default:
                    $fatal(1, "model parameters: line %0d: unknown record %s", line_number, key);
            endcase
        end
        $fclose(fd);

        // Every record present. Bands and step profiles may be left out of a
        // file for a run that holds one band; the oscillator stops on any
        // use of one that is missing.
        if (!seen_vdd || !seen_window || !seen_hyst || !seen_leak || icp_table.count == 0
            || filter_table.count == 0 || flag_table.count == 0)
            $fatal(1, "model parameters: a record is missing in %s", path);
        if ((slow_table.count == 0) != (fast_table.count == 0))
            $fatal(1, "model parameters: step_slow and step_fast come together in %s", path);
        if (wake_time_table.count != wake_ratio_table.count)
            $fatal(1, "model parameters: wake_time and wake_ratio come together in %s", path);
        if (!(vl < vmid && vmid < vh))
            $fatal(1, "model parameters: window edges out of order");
    endfunction

    // Values after the key, each one a whole number token
    function automatic int split_values(input string line, output real v [13], input int line_number);
        int    count, start, stop, got;
        string token;
        real   value;
        foreach (v[i]) v[i] = 0.0;
        count = -1;
        start = 0;
        while (start < line.len()) begin
            while (start < line.len() && (line[start] == " " || line[start] == "\t"
                                          || line[start] == "\n" || line[start] == "\r"))
                start++;
            if (start >= line.len())
                break;
            stop = start;
            while (stop < line.len() && !(line[stop] == " " || line[stop] == "\t"
                                          || line[stop] == "\n" || line[stop] == "\r"))
                stop++;
            token = line.substr(start, stop - 1);
            if (count >= 0) begin
                if (count >= 13)
                    $fatal(1, "model parameters: line %0d: too many values", line_number);
                if (!is_number(token))
                    $fatal(1, "model parameters: line %0d: %s is not a number", line_number, token);
                got = $sscanf(token, "%g", value);
                v[count] = value;
            end
            count++;
            start = stop;
        end
        return count;
    endfunction

    function automatic bit is_number(input string token);
        bit digits;
        digits = 0;
        for (int i = 0; i < token.len(); i++) begin
            if (token[i] >= "0" && token[i] <= "9")
                digits = 1;
            else if (!(token[i] == "." || token[i] == "-" || token[i] == "+" || token[i] == "e"
                       || token[i] == "E"))
                return 0;
        end
        return digits;
    endfunction

    function automatic void expect_fields(input string key, input int got, input int want,
                                          input int line_number);
        if (got != want)
            $fatal(1, "model parameters: line %0d: %s takes %0d values, read %0d",
                   line_number, key, want, got);
    endfunction

    // ------------------------------------------------------------------------
    // Band curve: quadratic through VL, VMID and VH, kept rising outside
    // ------------------------------------------------------------------------
    function automatic real band_frequency(input real f_low, input real f_mid, input real f_high,
                                           input real v);
        real h, a, b, slope, mean_slope, x;
        h = 0.5 * (vh - vl);
        // f = f_mid + b x + a x^2 with x = v - vmid, on equal spacing
        b = (f_high - f_low) / (2.0 * h);
        a = (f_high - 2.0 * f_mid + f_low) / (2.0 * h * h);
        mean_slope = b;
        x = v - vmid;
        slope = b + 2.0 * a * x;
        // Where the quadratic would bend over, it is continued as a line so
        // that the loop never sees a falling gain.
        if (slope < 0.2 * mean_slope) begin
            x = (0.2 * mean_slope - b) / (2.0 * a);
            return f_mid + b * x + a * x * x + 0.2 * mean_slope * ((v - vmid) - x);
        end
        return f_mid + b * x + a * x * x;
    endfunction

    // Real plusarg, or the fallback when it is not given
    function automatic real plus_real(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

endpackage
