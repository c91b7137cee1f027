// ----------------------------------------------------------------------------
// stillock_scenario.sv    model scenarios: start, relock, ramp and step
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs
module stillock_scenario;
    import stillock_model_pkg::*;

    localparam real PERIOD_NS   = 20.0;
    localparam int  LOCK_LIMIT  = 100000;   // reference cycles, 2 ms
    localparam int  WAKE_WINDOW = 2500;     // cycles watched after a wake

    logic       rst_n, standby, reg_we, bypass, bypass_on, load;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic [2:0] bypass_band;
    logic       lock, lol;
    real        step_ns, first_edge, load_v, temp_target, temp_rate, freq_scale, stop_hz;
    real        pump_scale = 1.0, ref_shift = 0.0, load_c1_v = 0.0, load_cp_v = 0.0;
    int         seed;

    string      params, scenario;
    real        temp_c, standby_us, ramp_c_per_ms, vctrl_v, phase_ps;
    int         band_code, cycles;

    stillock_model model (.*);

    // ------------------------------------------------------------------------
    // Watchers
    // ------------------------------------------------------------------------
    int  losses;        // lock dropped outside standby
    int  flagged;       // flagged cycles in lock
    int  band_steps;    // band changes while running
    real ref_edges [$];
    real fb_edges [$];
    logic last_lock;
    logic [2:0] last_band;
    logic counting;

    initial begin
        losses     = 0;
        flagged    = 0;
        band_steps = 0;
        last_lock  = 1'b0;
        last_band  = 3'd4;
        counting   = 1'b0;
    end

    always @(posedge model.clk_ref) begin
        if (last_lock && !lock && !standby)
            losses++;
        if (counting && lock && (model.ref_fast || model.fb_fast))
            flagged++;
        if (counting && model.ctrl.running && model.ctrl_band != last_band)
            band_steps++;
        last_lock = lock;
        last_band = model.ctrl_band;
    end

    // Trace of trials and lock, with +trace
    logic trace;
    initial trace = $test$plusargs("trace");

    always @(posedge model.clk_ref) begin
        if (trace && model.ctrl.seq.trial_done)
            $display("trace %0.3f us: trial of band %0d, fast %0d slow %0d after %0d cycles, %0.2f MHz",
                     $realtime / 1000.0, model.ctrl.seq.code, model.ctrl.seq.trial_fast,
                     model.ctrl.seq.trial_slow, model.ctrl.seq.trial_count, model.freq / 1e6);
        if (trace && lock != last_lock)
            $display("trace %0.3f us: lock %0d in band %0d at %0.4f V", $realtime / 1000.0, lock,
                     model.ctrl_band, model.vctrl);
        if (trace && model.ctrl.seq.restart)
            $display("trace %0.3f us: restart", $realtime / 1000.0);
    end

    // Samples of temperature, band, vctrl and lock, with +sample_us
    real sample_us;

    initial begin
        sample_us = plus_real("sample_us", 0.0);
        if (sample_us > 0.0)
            forever begin
                #(sample_us * 1000.0);
                $display("trace %0.3f us: sample %0.3f C, band %0d, %0.4f V, lock %0d", $realtime / 1000.0,
                         model.temp_c, model.ctrl_band, model.vctrl, lock);
            end
    end

    real ref_nodes [$][3];
    real fb_nodes [$][3];

    // Filter state at each reference and feedback edge. The filter advances
    // its nodes only on its own events, and each pulse edge is one, so they
    // are read 1 fs after the edge, before any charge has flowed.
    always @(posedge model.clk_ref)
        if (scenario == "step") begin
            ref_edges.push_back($realtime);
            #(1e-6);
            ref_nodes.push_back('{model.filter.v_c1, model.filter.v_cp, model.filter.v_c3});
        end
    always @(posedge model.fb)
        if (scenario == "step") begin
            fb_edges.push_back($realtime);
            #(1e-6);
            fb_nodes.push_back('{model.filter.v_c1, model.filter.v_cp, model.filter.v_c3});
        end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    task automatic cycles_wait(input int n);
        repeat (n) @(posedge model.clk_ref);
    endtask

    // Reference cycles until lock, or the limit
    task automatic wait_lock(output int taken);
        taken = 0;
        while (!lock && taken < LOCK_LIMIT) begin
            @(posedge model.clk_ref);
            taken++;
        end
    endtask

    task automatic cold_start(output real start_us);
        int  taken;
        real released;
        rst_n = 1'b0;
        cycles_wait(5);
        #1 rst_n = 1'b1;
        released = $realtime;
        wait_lock(taken);
        start_us = lock ? ($realtime - released) / 1000.0 : LOCK_LIMIT * PERIOD_NS / 1000.0;
    endtask

    task automatic reg_write(input logic [3:0] addr, input logic [7:0] data);
        @(negedge model.clk_ref);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge model.clk_ref);
        reg_we    = 1'b0;
    endtask

    // Control register values: enable, drift tracking and output on, with
    // and without the manual band
    localparam logic [7:0] CONTROL_MANUAL = 8'h1d;
    localparam logic [7:0] CONTROL_AUTO   = 8'h19;
    localparam logic [3:0] REG_CONTROL    = 4'h0;
    localparam logic [3:0] REG_BAND       = 4'h1;

    // vctrl at which band b runs at the carrier at t_c, by bisection over the
    // drift window; -1 where the band does not reach the carrier inside it
    function automatic real carrier_vctrl(input int b, input real t_c);
        real f [3];
        real low, high, mid;
        if (band_table[b].count == 0)
            return -1.0;
        for (int k = 0; k < 3; k++)
            f[k] = lookup(band_table[b], k, t_c);
        low  = vl;
        high = vh;
        if (band_frequency(f[0], f[1], f[2], low) > F_REF * N_DIV
            || band_frequency(f[0], f[1], f[2], high) < F_REF * N_DIV)
            return -1.0;
        repeat (40) begin
            mid = 0.5 * (low + high);
            if (band_frequency(f[0], f[1], f[2], mid) < F_REF * N_DIV)
                low = mid;
            else
                high = mid;
        end
        return 0.5 * (low + high);
    endfunction

    // The band whose lock at start_c leaves the least room in the drift's
    // direction toward end_c, inside the window by at least EDGE_ROOM of it, so
    // that tracking must step during the ramp. The drift's direction is that
    // of the lock point of the band nearest VMID between the two ends.
    localparam real EDGE_ROOM = 0.01;
    function automatic int edge_band(input real start_c, input real end_c, output real lock_v);
        real v, best, room, nearest, v_start, v_end;
        int  found, middle;
        room    = EDGE_ROOM * (vh - vl);
        nearest = 1e9;
        middle  = -1;
        for (int b = 0; b < BANDS; b++) begin
            v = carrier_vctrl(b, start_c);
            if (v > 0.0 && (v > vmid ? v - vmid : vmid - v) < nearest) begin
                nearest = v > vmid ? v - vmid : vmid - v;
                middle  = b;
            end
        end
        if (middle < 0)
            $fatal(1, "ramp: no band reaches the carrier at %0.0f C", start_c);
        v_start = carrier_vctrl(middle, start_c);
        begin
            real f [3];
            for (int k = 0; k < 3; k++)
                f[k] = lookup(band_table[middle], k, end_c);
            // rising drift where the band runs slower at the far end
            v_end = band_frequency(f[0], f[1], f[2], v_start) < F_REF * N_DIV ? vh : vl;
        end
        found = -1;
        best  = 0.0;
        for (int b = 0; b < BANDS; b++) begin
            v = carrier_vctrl(b, start_c);
            if (v < vl + room || v > vh - room)
                continue;
            if (found < 0 || (v_end == vh ? v > best : v < best)) begin
                found = b;
                best  = v;
            end
        end
        lock_v = best;
        return found;
    endfunction

    // Search and lock at one end of the range, then ramp to the other end
    // and back. The judged ramp starts cold. A second ramp starts hot, and its
    // flags count too, because lock must hold whichever end the die starts at.
    // With +ramp_start_c one ramp alone runs, from that end, so that the two
    // can run side by side; each starts from reset, as in the joint run.
    // With +ramp_edge the lock is placed by the manual band at the end of the
    // window that leaves the least room in the drift's direction and then
    // handed to tracking, so that the ramp needs a band step.
    localparam real RAMP_ENDS [2] = '{-40.0, 125.0};
    real ramp_start_c;
    int ramp_losses = 0;
    logic ramp_edge;
    initial ramp_edge = plus_real("ramp_edge", 0.0) > 0.5;

    // Phase error at the PFD (feedback late positive) and its largest move
    // during a band step of a ramp from its value at the step's first edge
    real  edge_ref_ns = 0.0, edge_error_ns, step_error_ns, step_move_ns = 0.0;
    logic in_step = 1'b0;
    always @(posedge model.clk_ref) edge_ref_ns = $realtime;
    always @(posedge model.fb) begin
        edge_error_ns = $realtime - edge_ref_ns;
        if (edge_error_ns > PERIOD_NS / 2.0)
            edge_error_ns -= PERIOD_NS;
        if (counting && model.osc.stepping) begin
            if (!in_step)
                step_error_ns = edge_error_ns;
            in_step = 1'b1;
            if (edge_error_ns - step_error_ns > step_move_ns)
                step_move_ns = edge_error_ns - step_error_ns;
            if (step_error_ns - edge_error_ns > step_move_ns)
                step_move_ns = step_error_ns - edge_error_ns;
        end else
            in_step = 1'b0;
    end

    // Standby of standby_us, then reference cycles from the wake request to
    // lock, and the ring's frequency once its wake has run out
    localparam int WOKEN = 12;
    task automatic standby_relock(output real relock_us, output int lost, output real woke_hz);
        real wake_ns;
        int  taken, losses_before;
        standby = 1'b1;
        #(standby_us * 1000.0);
        standby = 1'b0;
        wake_ns = $realtime;
        losses_before = losses;
        taken = 0;
        woke_hz = 0.0;
        while (!lock && taken < LOCK_LIMIT) begin
            @(posedge model.clk_ref);
            taken++;
            if (taken == WOKEN)
                woke_hz = model.freq;
        end
        relock_us = lock ? ($realtime - wake_ns) / 1000.0 : LOCK_LIMIT * PERIOD_NS / 1000.0;
        cycles_wait(WAKE_WINDOW);
        lost = losses - losses_before;
    endtask

    // Lock in the edge band by the manual bit, then hand it to tracking
    task automatic edge_lock(input real start_c, input real end_c, output int placed,
                             output real edge_v);
        int kept;
        placed = edge_band(start_c, end_c, edge_v);
        if (placed < 0)
            $fatal(1, "no band locks inside the window's edge room at %0.0f C", start_c);
        rst_n = 1'b0;
        cycles_wait(5);
        #1 rst_n = 1'b1;
        cycles_wait(10);
        reg_write(REG_BAND, 8'(placed));
        reg_write(REG_CONTROL, CONTROL_MANUAL);
        wait_lock(kept);
        if (!lock)
            $fatal(1, "no lock in the manual band %0d at %0.0f C", placed, start_c);
        cycles_wait(500);
        reg_write(REG_CONTROL, CONTROL_AUTO);
    endtask

    task automatic ramp_from(input real start_c, input real end_c, inout int range_hits,
                             output int steps_taken);
        real start_us, leg_ns, lock_v, edge_v;
        int  steps_before, flags_before, losses_before, kept, placed;

        temp_rate   = 0.0;
        temp_target = start_c;
        #1;
        if (ramp_edge) begin
            edge_lock(start_c, end_c, placed, edge_v);
            $display("ramp from %0.0f C: manual band %0d, carrier at %0.3f V by the curves, handed to tracking at %0.3f V",
                     start_c, placed, edge_v, model.vctrl);
        end else
            cold_start(start_us);
        if (!lock)
            $fatal(1, "ramp: no lock at the cold start at %0.0f C", start_c);
        kept          = model.ctrl_band;
        lock_v        = model.vctrl;
        steps_before  = band_steps;
        flags_before  = flagged;
        losses_before = losses;
        counting      = 1'b1;
        step_move_ns  = 0.0;
        last_band     = model.ctrl_band;

        temp_rate   = ramp_c_per_ms * 1000.0;
        leg_ns      = (end_c > start_c ? end_c - start_c : start_c - end_c) / temp_rate * 1e9;
        temp_target = end_c;
        #(leg_ns);
        temp_target = start_c;
        #(leg_ns);
        cycles_wait(5000);

        counting     = 1'b0;
        ramp_losses += losses - losses_before;
        range_hits  += int'(model.ctrl.regs.range_limit);
        steps_taken = band_steps - steps_before;
        $display("ramp from %0.0f C: lock in band %0d at %0.3f V, %0d band steps, %0d flagged cycles",
                 start_c, kept, lock_v, steps_taken, flagged - flags_before);
        $display("ramp from %0.0f C: phase error moved by at most %0.4f ns during band steps",
                 start_c, step_move_ns);
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------
    initial begin
        real start_us, relock_us, woke_hz;
        int  lost;

        rst_n       = 1'b0;
        standby     = 1'b0;
        reg_we      = 1'b0;
        reg_addr    = '0;
        reg_wdata   = '0;
        bypass      = 1'b0;
        bypass_on   = 1'b0;
        bypass_band = 3'd4;
        load        = 1'b0;
        load_v      = 0.0;
        first_edge  = -1.0;
        temp_rate   = 0.0;
        freq_scale  = 1.0;
        stop_hz     = 0.0;

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params");
        if (!$value$plusargs("scenario=%s", scenario))
            $fatal(1, "no +scenario");
        read_params(params);
        step_ns       = plus_real("step_ns", 1.0);
        temp_c        = plus_real("temp_c", 27.0);
        standby_us    = plus_real("standby_us", 10.0);
        ramp_c_per_ms = plus_real("ramp_c_per_ms", 20.0);
        vctrl_v       = plus_real("vctrl_v", vmid);
        phase_ps      = plus_real("phase_ps", 2000.0);
        band_code     = int'(plus_real("band", 4.0));
        cycles        = int'(plus_real("cycles", 100.0));
        seed          = int'(plus_real("seed", 1.0));
        temp_target   = temp_c;

        case (scenario)
            "coldstart": begin
                cold_start(start_us);
                $display("cold_start_us = %0.4f", start_us);
                $display("band = %0d", model.ctrl_band);
                $display("cal_fail = %0d", model.ctrl.cal_fail);
                $display("restarts = %0d", model.ctrl.regs.restarts);
            end

            "relock": begin
                cold_start(start_us);
                if (!lock)
                    $fatal(1, "relock: no lock at the cold start");
                cycles_wait(500);
                standby_relock(relock_us, lost, woke_hz);
                $display("relock_us = %0.4f", relock_us);
                $display("lol_after_wake = %0d", lost);
                $display("band = %0d", model.ctrl_band);
            end

            // Standby entered halfway through a tracking step. The lock is
            // placed at the window's edge as for the ramp, and the ramp runs
            // until tracking steps; on wake the ring sits in the new band with
            // the filter still charged for the old one.
            "relock_step": begin
                real start_c, end_c, edge_v, leg_ns, began;
                int  placed, from_band;
                start_c = plus_real("ramp_start_c", RAMP_ENDS[0]);
                end_c   = start_c == RAMP_ENDS[0] ? RAMP_ENDS[1] : RAMP_ENDS[0];
                temp_rate   = 0.0;
                temp_target = start_c;
                #1;
                edge_lock(start_c, end_c, placed, edge_v);

                // Ramp there and back until tracking takes its first step
                from_band   = model.ctrl_band;
                temp_rate   = ramp_c_per_ms * 1000.0;
                leg_ns      = (end_c > start_c ? end_c - start_c : start_c - end_c) / temp_rate * 1e9;
                foreach (RAMP_ENDS[leg]) begin
                    temp_target = leg == 0 ? end_c : start_c;
                    began       = $realtime;
                    while (model.ctrl_band == from_band && $realtime - began < leg_ns)
                        @(posedge model.clk_ref);
                end
                if (model.ctrl_band == from_band)
                    $fatal(1, "relock_step: no tracking step from band %0d over the ramp from %0.0f C and back", from_band, start_c);
                while (model.osc.progress < 0.5)
                    @(posedge model.clk_ref);
                temp_target = model.temp_c;
                $display("relock_step: band %0d to %0d at %0.1f C, standby halfway at %0.4f V",
                         from_band, model.ctrl_band, model.temp_c, model.vctrl);

                standby_relock(relock_us, lost, woke_hz);
                $display("relock_step: ring %0.2f%% off the carrier on waking, relock in %0.3f us",
                         100.0 * (woke_hz / (F_REF * N_DIV) - 1.0), relock_us);
                $display("relock_us = %0.4f", relock_us);
                $display("lol_after_wake = %0d", lost);
                $display("band = %0d", model.ctrl_band);
                $display("restarts = %0d", model.ctrl.regs.restarts);
            end

            "ramp": begin
                int  range_hits;
                int  ramp_steps [2];
                range_hits = 0;
                if ($value$plusargs("ramp_start_c=%f", ramp_start_c)) begin
                    if (ramp_start_c == RAMP_ENDS[0])
                        ramp_from(RAMP_ENDS[0], RAMP_ENDS[1], range_hits, ramp_steps[0]);
                    else if (ramp_start_c == RAMP_ENDS[1])
                        ramp_from(RAMP_ENDS[1], RAMP_ENDS[0], range_hits, ramp_steps[0]);
                    else
                        $fatal(1, "ramp: +ramp_start_c=%0.1f is not an end of the range", ramp_start_c);
                    $display("ramp_flags = %0d", flagged);
                    $display("ramp_band_steps = %0d", ramp_steps[0]);
                end else begin
                    foreach (RAMP_ENDS[k]) begin
                        ramp_from(RAMP_ENDS[k], RAMP_ENDS[1 - k], range_hits, ramp_steps[k]);
                    end
                    $display("ramp_flags = %0d", flagged);
                    $display("ramp_band_steps = %0d", ramp_steps[0]);
                    $display("ramp_hot_band_steps = %0d", ramp_steps[1]);
                end
                $display("range_limit = %0d", range_hits);
                $display("ramp_losses = %0d", ramp_losses);
            end

            "step": begin
                int  late_cycle;
                real late_ps, hold_ns;
                real nodes [3];
                late_cycle  = int'(plus_real("ref_step_cycle", 0.0));
                late_ps     = plus_real("ref_step_ps", 0.0);
                freq_scale  = plus_real("freq_scale", 1.0);
                pump_scale  = plus_real("pump_scale", 1.0);
                if (freq_scale <= 0.0 || pump_scale <= 0.0)
                    $fatal(1, "step: frequency and pump scales must be positive");
                bypass      = 1'b1;
                bypass_band = 3'(band_code);
                first_edge  = 10.0 + phase_ps / 1000.0;
                if (first_edge < 0.1)
                    $fatal(1, "step: the feedback may lead by at most 9.9 ns");

                // Reference edge of cycle late_cycle arrives late_ps late
                if (late_cycle > 0)
                    fork
                        begin
                            #(late_cycle * PERIOD_NS - 5.0);
                            ref_shift = late_ps / 1000.0;
                            #(PERIOD_NS);
                            ref_shift = 0.0;
                        end
                    join_none
                load_v      = vctrl_v;
                load_c1_v   = plus_real("c1_v", vctrl_v);
                load_cp_v   = plus_real("cp_v", vctrl_v);
                load        = 1'b1;
                #(1e-6);
                bypass_on   = 1'b1;

                // Nodes held at their loaded values up to the first edge
                hold_ns     = 10.0 + (phase_ps < 0.0 ? phase_ps / 1000.0 : 0.0) - 2e-6;
                #(hold_ns);
                load        = 1'b0;
                #(cycles * PERIOD_NS + 5.0 - 1e-6 - hold_ns);
                for (int k = 0; k < cycles; k++) begin
                    if (k >= ref_edges.size() || k >= fb_edges.size())
                        $fatal(1, "step: cycle %0d has no feedback edge", k);
                    $display("phase_ps_%0d = %0.3f", k, (fb_edges[k] - ref_edges[k]) * 1000.0);

                    // Filter state before the cycle's first pulse edge
                    nodes = (fb_edges[k] < ref_edges[k]) ? fb_nodes[k] : ref_nodes[k];
                    $display("c1_v_%0d = %0.7f", k, nodes[0]);
                    $display("cp_v_%0d = %0.7f", k, nodes[1]);
                    $display("c3_v_%0d = %0.7f", k, nodes[2]);
                end
                $display("vctrl_end_v = %0.6f", model.vctrl);
            end

            default: $fatal(1, "unknown scenario %s", scenario);
        endcase
        $display("assert_failures = %0d", model.failures);
        $finish;
    end
endmodule
