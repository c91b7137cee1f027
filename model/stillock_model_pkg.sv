// ----------------------------------------------------------------------------
// stillock_model_pkg.sv    model parameters read from the parameter file
// ----------------------------------------------------------------------------
package stillock_model_pkg;

    // ------------------------------------------------------------------------
    // Fixed constants
    // ------------------------------------------------------------------------
    localparam real F_REF        = 50e6;
    localparam int  N_DIV        = 16;
    localparam int  MAX_TEMPS    = 12;
    localparam int  BANDS        = 8;
    localparam int  MAX_CURVES   = 3 * MAX_TEMPS;  // pump curves, one a level and temperature
    localparam int  CURVE_POINTS = 40;
    localparam int  STEP_POINTS  = 801;            // samples of one band step profile
    localparam real R_PRESET     = 2e3;            // preset transmission gate
    localparam real T_RESET      = 250e-12;        // PFD reset delay
    localparam real T_DIVIDER    = 0.4e-9;         // divider chain clock to output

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
    table_t wake_time_table;   // times after en, s
    table_t wake_ratio_table;  // frequency there over the final frequency
    bit     seen_vdd, seen_window, seen_hyst, seen_leak;

    // ------------------------------------------------------------------------
    // Band step profiles: share of the frequency change at k dt after the
    // code change, one table a kind ([0] tracking, [1] band_fast) and
    // direction ([0] up, [1] down). A share may leave 0 to 1 where a half-on
    // switch runs the ring past either band.
    // ------------------------------------------------------------------------
    typedef struct {
        int  count;
        int  points;
        real temp  [MAX_TEMPS];
        real dt    [MAX_TEMPS];
        real share [MAX_TEMPS][STEP_POINTS];
    } step_table_t;

    step_table_t step_tables [2][2];
    bit          step_form [2][2];     // [kind][0] crossing times seen, [kind][1] shares seen

    // ------------------------------------------------------------------------
    // Pump charge against skew near lock, one curve a level and temperature
    // ------------------------------------------------------------------------
    typedef struct {
        real temp;
        real level;                  // vcp, V
        int  count;
        real skew   [CURVE_POINTS];  // from the zero-charge skew, s, reference leading
        real charge [CURVE_POINTS];  // net charge of the cycle, C
    } curve_t;

    curve_t pump_curves [MAX_CURVES];
    int     curve_count;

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
            if (key == "pump_curve") begin
                read_curve(line, line_number);
                continue;
            end
            if (key == "band_step") begin
                read_step(line, line_number);
                continue;
            end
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
                // Crossing times of 0, 10, ..., 100% of a monotonic step,
                // the same profile either way
                "step_slow", "step_fast": begin
                    expect_fields(key, got, 12, line_number);
                    for (int i = 0; i < 11; i++) row[i] = v[i + 1];
                    for (int i = 1; i < 11; i++)
                        if (row[i] < row[i - 1])
                            $fatal(1, "model parameters: line %0d: step times must not fall", line_number);
                    if (row[10] <= 0.0)
                        $fatal(1, "model parameters: line %0d: step ends at time zero", line_number);
                    add_crossings(key == "step_fast", v[0], row, line_number);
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
        for (int kind = 0; kind < 2; kind++)
            for (int down = 0; down < 2; down++)
                if ((step_tables[kind][down].count == 0) != (step_tables[0][0].count == 0))
                    $fatal(1, "model parameters: tracking and band_fast step profiles, up and down, come together in %s",
                           path);
        if (wake_time_table.count != wake_ratio_table.count)
            $fatal(1, "model parameters: wake_time and wake_ratio come together in %s", path);
        if (!(vl < vmid && vmid < vh))
            $fatal(1, "model parameters: window edges out of order");
    endfunction

    // One temperature's profile into a step table. Every row is resampled
    // to STEP_POINTS, so that rows of any length interpolate point by point
    // in temperature; a row of 101, 201, 401 or 801 points keeps its values.
    function automatic void add_step(input int kind, input int down, input real temp_c,
                                     input real row_dt, input real row [STEP_POINTS], input int points,
                                     input int line_number);
        int  i, k;
        real dt, position;
        real share [STEP_POINTS];
        if (step_tables[kind][down].count == MAX_TEMPS)
            $fatal(1, "model parameters: more than %0d temperatures in one step profile", MAX_TEMPS);
        dt = row_dt * real'(points - 1) / real'(STEP_POINTS - 1);
        for (int j = 0; j < STEP_POINTS; j++) begin
            position = real'(j) * real'(points - 1) / real'(STEP_POINTS - 1);
            k = int'($floor(position));
            if (k >= points - 1)
                share[j] = row[points - 1];
            else
                share[j] = row[k] + (position - real'(k)) * (row[k + 1] - row[k]);
        end
        points = STEP_POINTS;
        for (int k = 0; k < step_tables[kind][down].count; k++)
            if (step_tables[kind][down].temp[k] == temp_c)
                $fatal(1, "model parameters: line %0d: a second step profile at %g C", line_number, temp_c);
        step_tables[kind][down].points = points;
        i = step_tables[kind][down].count;
        while (i > 0 && step_tables[kind][down].temp[i - 1] > temp_c) begin
            step_tables[kind][down].temp[i]  = step_tables[kind][down].temp[i - 1];
            step_tables[kind][down].dt[i]    = step_tables[kind][down].dt[i - 1];
            step_tables[kind][down].share[i] = step_tables[kind][down].share[i - 1];
            i--;
        end
        step_tables[kind][down].temp[i]  = temp_c;
        step_tables[kind][down].dt[i]    = dt;
        step_tables[kind][down].share[i] = share;
        step_tables[kind][down].count++;
    endfunction

    // Crossing times sampled on 101 points, for both directions
    function automatic void add_crossings(input bit fast, input real temp_c, input real times [11],
                                          input int line_number);
        localparam int POINTS = 101;
        real share [STEP_POINTS];
        real dt, t;
        foreach (share[k]) share[k] = 1.0;
        dt = times[10] / real'(POINTS - 1);
        for (int k = 0; k < POINTS; k++) begin
            t = k * dt;
            share[k] = 1.0;
            if (t <= times[0])
                share[k] = 0.0;
            else
                for (int j = 0; j < 10; j++)
                    if (t < times[j + 1]) begin
                        share[k] = (real'(j) + (t - times[j]) / (times[j + 1] - times[j])) / 10.0;
                        break;
                    end
        end
        step_form[fast][0] = 1;
        if (step_form[fast][1])
            $fatal(1, "model parameters: line %0d: crossing times and shares for one step kind", line_number);
        add_step(fast, 0, temp_c, dt, share, POINTS, line_number);
        add_step(fast, 1, temp_c, dt, share, POINTS, line_number);
    endfunction

    // band_step slow|fast up|down TEMP DT SHARE ...
    function automatic void read_step(input string line, input int line_number);
        string words [$];
        real   share [STEP_POINTS];
        real   value, temp_c, dt;
        int    kind, down, points, got;

        split_words(line, words);
        if (words.size() < 7)
            $fatal(1, "model parameters: line %0d: band_step takes a kind, a direction, a temperature, dt and two shares or more",
                   line_number);
        if (words.size() - 5 > STEP_POINTS)
            $fatal(1, "model parameters: line %0d: more than %0d step points", line_number, STEP_POINTS);
        if (words[1] == "slow")      kind = 0;
        else if (words[1] == "fast") kind = 1;
        else $fatal(1, "model parameters: line %0d: step kind %s is not slow or fast", line_number, words[1]);
        if (words[2] == "up")        down = 0;
        else if (words[2] == "down") down = 1;
        else $fatal(1, "model parameters: line %0d: step direction %s is not up or down", line_number, words[2]);
        for (int i = 3; i < words.size(); i++)
            if (!is_number(words[i]))
                $fatal(1, "model parameters: line %0d: %s is not a number", line_number, words[i]);
        got = $sscanf(words[3], "%g", temp_c);
        got = $sscanf(words[4], "%g", dt);
        if (!(dt > 0.0))
            $fatal(1, "model parameters: line %0d: step dt must be positive", line_number);
        foreach (share[k]) share[k] = 1.0;
        points = words.size() - 5;
        for (int k = 0; k < points; k++) begin
            got = $sscanf(words[k + 5], "%g", value);
            share[k] = value;
        end
        // A profile starts at the code change and ends on the new band
        if (share[0] > 0.02 || share[0] < -0.02 || share[points - 1] > 1.02 || share[points - 1] < 0.98)
            $fatal(1, "model parameters: line %0d: step profile runs from %g to %g, not from 0 to 1",
                   line_number, share[0], share[points - 1]);
        step_form[kind][1] = 1;
        if (step_form[kind][0])
            $fatal(1, "model parameters: line %0d: crossing times and shares for one step kind", line_number);
        add_step(kind, down, temp_c, dt, share, points, line_number);
    endfunction

    // Step table value at one point or dt (point -1), in temperature, end values held
    function automatic real step_lookup(input int kind, input int down, input int point,
                                        input real temp_c);
        int  i, last;
        real share, low, high;
        last = step_tables[kind][down].count - 1;
        if (last == 0 || temp_c <= step_tables[kind][down].temp[0])
            i = 0;
        else if (temp_c >= step_tables[kind][down].temp[last])
            i = last;
        else begin
            for (i = 0; i < last - 1; i++)
                if (temp_c < step_tables[kind][down].temp[i + 1])
                    break;
            share = (temp_c - step_tables[kind][down].temp[i]) / (step_tables[kind][down].temp[i + 1]
                                                                 - step_tables[kind][down].temp[i]);
            low  = point < 0 ? step_tables[kind][down].dt[i] : step_tables[kind][down].share[i][point];
            high = point < 0 ? step_tables[kind][down].dt[i + 1] : step_tables[kind][down].share[i + 1][point];
            return low + share * (high - low);
        end
        return point < 0 ? step_tables[kind][down].dt[i] : step_tables[kind][down].share[i][point];
    endfunction

    // pump_curve TEMP VCP SKEW:CHARGE ...
    function automatic void read_curve(input string line, input int line_number);
        string  words [$];
        string  token;
        real    value, skew, charge;
        int     colon, got;
        curve_t curve;

        split_words(line, words);
        if (words.size() < 5)
            $fatal(1, "model parameters: line %0d: pump_curve takes a level and two points or more",
                   line_number);
        if (words.size() - 3 > CURVE_POINTS)
            $fatal(1, "model parameters: line %0d: more than %0d curve points", line_number,
                   CURVE_POINTS);
        if (curve_count == MAX_CURVES)
            $fatal(1, "model parameters: more than %0d pump curves", MAX_CURVES);
        for (int i = 1; i < 3; i++) begin
            if (!is_number(words[i]))
                $fatal(1, "model parameters: line %0d: %s is not a number", line_number, words[i]);
            got = $sscanf(words[i], "%g", value);
            if (i == 1) curve.temp = value;
            else        curve.level = value;
        end

        curve.count = 0;
        for (int i = 3; i < words.size(); i++) begin
            token = words[i];
            colon = -1;
            for (int k = 0; k < token.len(); k++)
                if (token[k] == ":")
                    colon = k;
            if (colon < 1 || colon == token.len() - 1
                || !is_number(token.substr(0, colon - 1))
                || !is_number(token.substr(colon + 1, token.len() - 1)))
                $fatal(1, "model parameters: line %0d: %s is not a skew:charge pair", line_number,
                       token);
            got = $sscanf(token.substr(0, colon - 1), "%g", skew);
            got = $sscanf(token.substr(colon + 1, token.len() - 1), "%g", charge);
            if (curve.count > 0 && skew <= curve.skew[curve.count - 1])
                $fatal(1, "model parameters: line %0d: curve skews must rise", line_number);
            curve.skew[curve.count]   = skew;
            curve.charge[curve.count] = charge;
            curve.count++;
        end

        for (int k = 0; k < curve_count; k++)
            if (pump_curves[k].temp == curve.temp && pump_curves[k].level == curve.level)
                $fatal(1, "model parameters: line %0d: a second pump curve at %g C, %g V",
                       line_number, curve.temp, curve.level);
        pump_curves[curve_count] = curve;
        curve_count++;
    endfunction

    function automatic void split_words(input string line, ref string words [$]);
        int start, stop;
        words.delete();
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
            words.push_back(line.substr(start, stop - 1));
            start = stop;
        end
    endfunction

    // Values after the key, each one a whole number token
    function automatic int split_values(input string line, output real v [13], input int line_number);
        string words [$];
        int    got;
        real   value;
        foreach (v[i]) v[i] = 0.0;
        split_words(line, words);
        if (words.size() - 1 > 13)
            $fatal(1, "model parameters: line %0d: too many values", line_number);
        for (int i = 1; i < words.size(); i++) begin
            if (!is_number(words[i]))
                $fatal(1, "model parameters: line %0d: %s is not a number", line_number, words[i]);
            got = $sscanf(words[i], "%g", value);
            v[i - 1] = value;
        end
        return words.size() - 1;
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

    // ------------------------------------------------------------------------
    // Pump excess charge: measured curve less the model's own pump
    // ------------------------------------------------------------------------
    // E(skew) = Q(skew) - icp skew of one curve, end values held
    function automatic real curve_excess(input int k, input real skew, input real icp);
        real s, share;
        int  i;
        s = skew;
        if (s < pump_curves[k].skew[0])
            s = pump_curves[k].skew[0];
        if (s > pump_curves[k].skew[pump_curves[k].count - 1])
            s = pump_curves[k].skew[pump_curves[k].count - 1];
        for (i = 0; i < pump_curves[k].count - 2; i++)
            if (s < pump_curves[k].skew[i + 1])
                break;
        share = (s - pump_curves[k].skew[i]) / (pump_curves[k].skew[i + 1] - pump_curves[k].skew[i]);
        return pump_curves[k].charge[i] + share * (pump_curves[k].charge[i + 1] - pump_curves[k].charge[i])
               - icp * s;
    endfunction

    // Between the levels of one temperature, end values held
    function automatic real level_excess(input real temp, input real v, input real skew, input real icp);
        int  below, above;
        real share;
        below = -1;
        above = -1;
        for (int k = 0; k < curve_count; k++) begin
            if (pump_curves[k].temp != temp)
                continue;
            if (pump_curves[k].level <= v && (below < 0 || pump_curves[k].level > pump_curves[below].level))
                below = k;
            if (pump_curves[k].level >= v && (above < 0 || pump_curves[k].level < pump_curves[above].level))
                above = k;
        end
        if (below < 0)
            return curve_excess(above, skew, icp);
        if (above < 0 || above == below)
            return curve_excess(below, skew, icp);
        share = (v - pump_curves[below].level) / (pump_curves[above].level - pump_curves[below].level);
        return (1.0 - share) * curve_excess(below, skew, icp) + share * curve_excess(above, skew, icp);
    endfunction

    // Between temperatures, end values held
    function automatic real pump_excess(input real temp_c, input real v, input real skew, input real icp);
        real below, above, share;
        bit  has_below, has_above;
        has_below = 0;
        has_above = 0;
        below = 0.0;
        above = 0.0;
        for (int k = 0; k < curve_count; k++) begin
            if (pump_curves[k].temp <= temp_c && (!has_below || pump_curves[k].temp > below)) begin
                below = pump_curves[k].temp;
                has_below = 1;
            end
            if (pump_curves[k].temp >= temp_c && (!has_above || pump_curves[k].temp < above)) begin
                above = pump_curves[k].temp;
                has_above = 1;
            end
        end
        if (!has_below)
            return level_excess(above, v, skew, icp);
        if (!has_above || above == below)
            return level_excess(below, v, skew, icp);
        share = (temp_c - below) / (above - below);
        return (1.0 - share) * level_excess(below, v, skew, icp) + share * level_excess(above, v, skew, icp);
    endfunction

    // Real plusarg, or the fallback when it is not given
    function automatic real plus_real(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

endpackage
