// ----------------------------------------------------------------------------
// pll_osc.sv    ring oscillator band curves and slewed band steps
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs
module pll_osc (
    input  logic       tick,
    input  real        vctrl,
    input  real        temp_c,
    input  logic [2:0] band,
    input  logic       band_fast,
    input  logic       en,
    input  real        scale,     // frequency scale of the whole band set
    output real        freq       // Hz
);
    import stillock_model_pkg::*;

    real  curve [BANDS][3];
    real  curve_temp;
    real  start_weight [BANDS];
    real  weight [BANDS];
    real  profile [STEP_POINTS];
    real  profile_dt;
    int   profile_points;
    real  step_start;
    real  progress;              // share of the step's change made, 1 once it has ended
    logic stepping;
    logic [2:0] target;
    logic       started;
    logic       last_en;
    real        wake_start;

    initial begin
        curve_temp = -1e9;
        started    = 1'b0;
        progress   = 1.0;
        stepping   = 1'b0;
        target     = 3'd0;
        step_start = 0.0;
        wake_start = 0.0;
        last_en    = 1'b0;
        freq       = 0.0;
        foreach (weight[b]) begin
            weight[b]       = 0.0;
            start_weight[b] = 0.0;
        end
    end

    // Share of the step made at time t after the code change
    function automatic real step_share(input real t);
        real position;
        int  k;
        if (t <= 0.0)
            return profile[0];
        position = t / profile_dt;
        if (position >= real'(profile_points - 1))
            return 1.0;
        k = int'($floor(position));
        return profile[k] + (position - real'(k)) * (profile[k + 1] - profile[k]);
    endfunction

    // Ring frequency over its final value at time t after en. The ring has
    // no edge before the first point, and after the last it has settled.
    function automatic real wake_share(input real t);
        real t_low, t_high;
        if (wake_time_table.count == 0)
            return 1.0;
        if (t < lookup(wake_time_table, 0, temp_c))
            return 0.0;
        for (int k = 0; k < 10; k++) begin
            t_low  = lookup(wake_time_table, k, temp_c);
            t_high = lookup(wake_time_table, k + 1, temp_c);
            if (t < t_high)
                return lookup(wake_ratio_table, k, temp_c) + (t - t_low) / (t_high - t_low)
                       * (lookup(wake_ratio_table, k + 1, temp_c) - lookup(wake_ratio_table, k, temp_c));
        end
        return 1.0;
    endfunction

    // A code change starts from wherever the last step had got to, and
    // takes the profile of its direction from the code it was heading for.
    // With the ring stopped the new code is taken at once, because the bias
    // and preset waits outlast the slowest step.
    always @(band) begin
        int kind, down;
        down       = int'(band) < int'(target);
        kind       = int'(band_fast);
        target     = band;
        step_start = $realtime * 1e-9;
        if (!started || !en) begin
            foreach (weight[b]) weight[b] = (b == int'(band)) ? 1.0 : 0.0;
            progress = 1.0;
            stepping = 1'b0;
            started  = 1'b1;
        end else begin
            if (step_tables[kind][down].count == 0)
                $fatal(1, "pll_osc: a band step to %0d with no step profile in the parameter file", band);
            start_weight   = weight;
            profile_points = step_tables[kind][down].points;
            profile_dt     = step_lookup(kind, down, -1, temp_c);
            for (int k = 0; k < profile_points; k++)
                profile[k] = step_lookup(kind, down, k, temp_c);
            progress = profile[0];
            stepping = 1'b1;
        end
        update();
    end

    always @(tick or vctrl or en) update();

    task automatic update();
        real f;
        if (temp_c > curve_temp + 0.01 || temp_c < curve_temp - 0.01) begin
            curve_temp = temp_c;
            for (int b = 0; b < BANDS; b++)
                for (int k = 0; k < 3; k++)
                    curve[b][k] = (band_table[b].count == 0) ? 0.0 : lookup(band_table[b], k, temp_c);
        end
        if (stepping) begin
            progress = step_share($realtime * 1e-9 - step_start);
            if ($realtime * 1e-9 - step_start >= profile_dt * real'(profile_points - 1)) begin
                progress = 1.0;
                stepping = 1'b0;
            end
            foreach (weight[b])
                weight[b] = (1.0 - progress) * start_weight[b] + ((b == int'(target)) ? progress : 0.0);
        end
        // A share past either end gives the bands left behind a negative
        // weight, which is the measured overshoot.
        f = 0.0;
        for (int b = 0; b < BANDS; b++)
            if (weight[b] != 0.0) begin
                if (en && band_table[b].count == 0)
                    $fatal(1, "pll_osc: band %0d runs with no curve in the parameter file", b);
                f += weight[b] * band_frequency(curve[b][0], curve[b][1], curve[b][2], vctrl);
            end
        // An enable already high at time zero is a ring that ran before the
        // run began, as in the step runs with the loop held open.
        if (en && !last_en && $realtime > 0.0)
            wake_start = $realtime * 1e-9;
        else if (en && !last_en)
            wake_start = -1.0;
        last_en = en;
        f *= scale * wake_share($realtime * 1e-9 - wake_start);
        if (f < 1e6)
            f = 1e6;
        freq = en ? f : 0.0;
    endtask
endmodule
