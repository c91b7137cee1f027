// ----------------------------------------------------------------------------
// pll_pump_filter.sv    charge pump and third-order loop filter
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs
module pll_pump_filter (
    input  logic tick,
    input  real  step_ns,     // largest integration step
    input  logic up,
    input  logic dn,
    input  logic pump_en,
    input  logic preset,
    input  real  temp_c,
    input  logic load,        // nodes to the load values
    input  real  load_v,
    input  real  load_c1,
    input  real  load_cp,
    input  real  gain,        // scale of the pump's charge, 1 as measured
    output real  vcp,
    output real  vctrl,
    output real  current
);
    import stillock_model_pkg::*;

    real v_c1, v_cp, v_c3;
    real last_ns;
    real r1, c1, c2, r3, c3, icp, source, sink;
    real corner_temp;
    logic up_held, dn_held, pump_held, preset_held, load_held;
    real  up_rise_ns, dn_rise_ns;
    logic paired;

    initial begin
        v_c1    = 0.0;
        v_cp    = 0.0;
        v_c3    = 0.0;
        last_ns = 0.0;
        vcp     = 0.0;
        vctrl   = 0.0;
        current = 0.0;
        corner_temp = -1e9;
        up_held = 1'b0;
        dn_held = 1'b0;
        pump_held = 1'b0;
        preset_held = 1'b0;
        load_held   = 1'b0;
        up_rise_ns  = 0.0;
        dn_rise_ns  = 0.0;
        paired      = 1'b0;
    end

    // Node currents into C1, C2 and C3 for a pump current i
    function automatic void slopes(input real a, input real b, input real c, input real i,
                                   output real da, output real db, output real dc);
        real i1, i3;
        i1 = (b - a) / r1;
        i3 = (b - c) / r3;
        da = i1 / c1;
        db = (i - i1 - i3 + (preset_held ? (vmid - b) / R_PRESET : 0.0)) / c2;
        dc = i3 / c3;
    endfunction

    // Pump current at the node voltage, switches as held since the last event
    function automatic real pump_current(input real v);
        real up_i, dn_i;
        if (!pump_held)
            return preset_held ? 0.0 : leak;
        up_i = up_held ? gain * source : 0.0;
        dn_i = dn_held ? gain * sink : 0.0;
        // Sources lose compliance near the rails
        if (v > vdd - 0.15) up_i = 0.0;
        if (v < 0.15)       dn_i = 0.0;
        return up_i - dn_i;
    endfunction

    // Classic RK4 with the pump current held over the step
    task automatic advance(input real span_ns);
        real h, left, i;
        real k1a, k1b, k1c, k2a, k2b, k2c, k3a, k3b, k3c, k4a, k4b, k4c;
        left = span_ns * 1e-9;
        while (left > 0.0) begin
            h = (left > step_ns * 1e-9) ? step_ns * 1e-9 : left;
            i = pump_current(v_cp);
            slopes(v_c1, v_cp, v_c3, i, k1a, k1b, k1c);
            slopes(v_c1 + 0.5 * h * k1a, v_cp + 0.5 * h * k1b, v_c3 + 0.5 * h * k1c, i, k2a, k2b, k2c);
            slopes(v_c1 + 0.5 * h * k2a, v_cp + 0.5 * h * k2b, v_c3 + 0.5 * h * k2c, i, k3a, k3b, k3c);
            slopes(v_c1 + h * k3a, v_cp + h * k3b, v_c3 + h * k3c, i, k4a, k4b, k4c);
            v_c1 += h / 6.0 * (k1a + 2.0 * k2a + 2.0 * k3a + k4a);
            v_cp += h / 6.0 * (k1b + 2.0 * k2b + 2.0 * k3b + k4b);
            v_c3 += h / 6.0 * (k1c + 2.0 * k2c + 2.0 * k3c + k4c);
            left -= h;
        end
    endtask

    // Loaded nodes stay pinned until load falls.
    always @(tick or up or dn or pump_en or preset or load) begin
        if ($realtime > last_ns && corner_temp > -1e8 && !load_held)
            advance($realtime - last_ns);
        last_ns = $realtime;

        // Corner values, renewed as the temperature moves
        if (temp_c > corner_temp + 0.01 || temp_c < corner_temp - 0.01) begin
            corner_temp = temp_c;
            icp    = lookup(icp_table, 0, temp_c);
            r1     = lookup(filter_table, 0, temp_c);
            c1     = lookup(filter_table, 1, temp_c);
            c2     = lookup(filter_table, 2, temp_c);
            r3     = lookup(filter_table, 3, temp_c);
            c3     = lookup(filter_table, 4, temp_c);
            source = icp * (1.0 - 0.5 * mismatch);
            sink   = icp * (1.0 + 0.5 * mismatch);
        end

        // Measured curve's excess charge, added as the reset ends a pulse pair
        if (up && !up_held) up_rise_ns = $realtime;
        if (dn && !dn_held) dn_rise_ns = $realtime;
        if (up && dn)
            paired = 1'b1;
        else if (!up && !dn && paired) begin
            paired = 1'b0;
            if (curve_count > 0 && pump_en && !preset && v_cp >= 0.15 && v_cp <= vdd - 0.15)
                v_cp += gain * pump_excess(temp_c, v_cp, (dn_rise_ns - up_rise_ns) * 1e-9, icp) / c2;
        end

        up_held     = up;
        dn_held     = dn;
        pump_held   = pump_en;
        preset_held = preset;
        load_held   = load;
        if (load) begin
            v_c1 = load_c1;
            v_cp = load_cp;
            v_c3 = load_v;
        end
        vcp     = v_cp;
        vctrl   = v_c3;
        current = pump_current(v_cp);
    end
endmodule
