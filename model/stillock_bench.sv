// ----------------------------------------------------------------------------
// stillock_bench.sv    self-checking cases of the controller in the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs
module stillock_bench;
    import stillock_model_pkg::*;

    localparam real PERIOD_NS = 20.0;

    // Register addresses
    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] BAND    = 4'h1;
    localparam logic [3:0] STATUS  = 4'h2;
    localparam logic [3:0] DETECT  = 4'h3;

    logic       rst_n, standby, reg_we, bypass, bypass_on, load;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic [2:0] bypass_band;
    logic       lock, lol;
    real        step_ns, first_edge, load_v, temp_target, temp_rate, freq_scale, stop_hz;
    real        pump_scale = 1.0, ref_shift = 0.0, load_c1_v = 0.0, load_cp_v = 0.0;
    int         seed;

    stillock_model model (.*);

    string test_case, params;
    int    errors;

    // ------------------------------------------------------------------------
    // Watchers
    // ------------------------------------------------------------------------
    int   losses, steps_up, steps_down, wraps;
    logic last_lock;
    logic [2:0] last_band;

    initial begin
        losses     = 0;
        steps_up   = 0;
        steps_down = 0;
        wraps      = 0;
        last_lock  = 1'b0;
        last_band  = 3'd4;
    end

    always @(posedge model.clk_ref) begin
        if (last_lock && !lock && !model.ctrl.standby_s && !model.ctrl.standby_bit)
            losses++;
        if (model.ctrl.running && model.ctrl_band == last_band + 3'd1 && last_band != 3'd7)
            steps_up++;
        if (model.ctrl.running && model.ctrl_band == last_band - 3'd1 && last_band != 3'd0)
            steps_down++;
        if (last_band == 3'd7 && model.ctrl_band == 3'd0 || last_band == 3'd0 && model.ctrl_band == 3'd7)
            wraps++;
        last_lock = lock;
        last_band = model.ctrl_band;
    end

    // ------------------------------------------------------------------------
    // Release delay and ring phase
    // ------------------------------------------------------------------------
    // With +release_ns the first feedback edge after each divider release
    // comes that long after the releasing reference edge plus a seeded
    // random fraction of a ring period. The edge is set on every rising
    // reference edge while the dividers are held, ahead of the release that
    // the controller's flops make on the same edge.
    real       release_ns;
    bit [31:0] phase_state;

    function automatic real phase_draw();
        if (phase_state == 0) phase_state = 32'h9e3779b9 ^ seed;
        phase_state = phase_state ^ (phase_state << 13);
        phase_state = phase_state ^ (phase_state >> 17);
        phase_state = phase_state ^ (phase_state << 5);
        return real'(phase_state & 32'hffffff) / 16777216.0;
    endfunction

    always @(posedge model.clk_ref) begin
        if (release_ns >= 0.0 && model.ctrl_div_rst && model.freq > 0.0)
            first_edge = $realtime + release_ns + phase_draw() / model.freq * 1e9;
    end

    // Trials of the search, with +trace
    bit trace;

    always @(posedge model.clk_ref) begin
        if (trace && model.ctrl.seq.trial_done)
            $display("note: trial of band %0d at %0.2f MHz, fast %0d, slow %0d, first flag %0d, count %0d",
                     model.ctrl.seq.code, model.freq / 1e6, model.ctrl.seq.trial_fast,
                     model.ctrl.seq.trial_slow, model.ctrl.seq.trial_count,
                     model.ctrl.seq.trial_frequency);
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    task automatic check(input bit ok, input string what);
        if (!ok) begin
            errors++;
            $display("miss: %s", what);
        end
    endtask

    task automatic cycles_wait(input int n);
        repeat (n) @(posedge model.clk_ref);
    endtask

    task automatic reset();
        rst_n = 1'b0;
        cycles_wait(5);
        @(negedge model.clk_ref);
        rst_n = 1'b1;
        // Release passes the reset synchroniser before registers take writes
        cycles_wait(3);
    endtask

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge model.clk_ref);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge model.clk_ref);
        reg_we    = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        @(negedge model.clk_ref);
        reg_addr = address;
        @(negedge model.clk_ref);
        data = reg_rdata;
    endtask

    // Cycles to lock, or -1 past the limit
    task automatic wait_lock(input int limit, output int taken);
        taken = 0;
        while (!lock && taken < limit) begin
            @(posedge model.clk_ref);
            taken++;
        end
        if (!lock)
            taken = -1;
    endtask

    // Cold start to lock, checked
    task automatic start_locked(output bit ok);
        int taken;
        reset();
        wait_lock(20000, taken);
        ok = taken >= 0;
        check(ok, "no lock within 400 us of reset");
        if (ok)
            $display("note: lock %0.1f us after reset in band %0d", taken * PERIOD_NS / 1000.0,
                     model.ctrl_band);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    task automatic case_search();
        int expect_band, taken;
        logic [7:0] value;
        expect_band = int'(plus_real("expect_band", 4.0));
        reset();
        wait_lock(20000, taken);
        check(taken >= 0, "no lock within 400 us of reset");
        read(BAND, value);
        check(value[6:4] == 3'(expect_band),
              $sformatf("search ended in band %0d, not %0d", value[6:4], expect_band));
        read(STATUS, value);
        check(!value[2], "calibration failure set");
        check(value[7:6] == 0, $sformatf("%0d restarts", value[7:6]));
        $display("note: band %0d, lock %0.1f us after reset", model.ctrl_band, taken * PERIOD_NS / 1000.0);
    endtask

    task automatic case_calfail();
        int expect_band, waited;
        logic [7:0] value;
        expect_band = int'(plus_real("expect_band", 7.0));
        reset();
        waited = 0;
        while (model.ctrl.seq.state_code != 2'd2 && waited < 20000) begin
            cycles_wait(1);
            waited++;
        end
        check(waited < 20000, "search did not end within 400 us");
        cycles_wait(4);
        read(STATUS, value);
        check(value[2], "calibration failure not set");
        read(BAND, value);
        check(value[6:4] == 3'(expect_band), $sformatf("kept band %0d, not %0d", value[6:4], expect_band));
        $display("note: kept band %0d", value[6:4]);
    endtask

    // Reference edges from the oscillator's enable to the divider release
    task automatic wake_release(output int edges);
        int waited;
        edges  = -1;
        waited = 0;
        while (!model.ctrl_vco_en && waited < 1000) begin
            @(posedge model.clk_ref);
            #1;
            waited++;
        end
        if (!model.ctrl_vco_en)
            return;
        edges = 0;
        while (model.ctrl_div_rst && edges < 1000) begin
            @(posedge model.clk_ref);
            #1;
            edges++;
        end
    endtask

    task automatic case_standby();
        real  standby_us, wake_ns;
        bit   ok, by_register, held;
        int   taken, losses_before, wake_select, wake_edges, released;
        logic [2:0] band_before;
        logic [7:0] value;
        standby_us  = plus_real("standby_us", 10.0);
        by_register = plus_real("by_register", 0.0) != 0.0;
        wake_select = int'(plus_real("wake_select", 0.0));
        wake_edges  = int'(plus_real("wake_edges", 8.0));
        start_locked(ok);
        if (!ok) return;
        if (wake_select != 0) write(DETECT, {2'(wake_select), 6'd0});
        cycles_wait(500);
        band_before = model.ctrl_band;
        if (by_register) write(CONTROL, 8'h1b);
        else             standby = 1'b1;
        cycles_wait(4);

        // Everything held off while asleep
        held = 1'b1;
        repeat (int'(standby_us * 1000.0 / PERIOD_NS) - 4) begin
            @(posedge model.clk_ref);
            #1;
            if (lock || model.ctrl_pump_en || model.ctrl_pfd_en || model.ctrl_vco_en || !model.ctrl_div_rst
                || model.ctrl_band != band_before)
                held = 1'b0;
        end
        check(held, "lock, pump, PFD, oscillator, dividers or band not held in standby");

        if (by_register) begin
            @(negedge model.clk_ref);
            reg_addr = CONTROL;
            reg_wdata = 8'h19;
            reg_we = 1'b1;
            wake_ns = $realtime;
            @(negedge model.clk_ref);
            reg_we = 1'b0;
        end else begin
            standby = 1'b0;
            wake_ns = $realtime;
        end
        losses_before = losses;
        fork
            wake_release(released);
            wait_lock(150, taken);
        join
        check(released == wake_edges,
              $sformatf("dividers released %0d edges after the oscillator enable, not %0d",
                        released, wake_edges));
        check(taken >= 0, "no lock within 3 us of the wake request");
        if (taken >= 0)
            $display("note: relock %0.2f us after the wake request", ($realtime - wake_ns) / 1000.0);
        cycles_wait(2500);
        check(losses == losses_before, $sformatf("%0d losses of lock after wake", losses - losses_before));
        read(STATUS, value);
        check(!value[1], "sticky loss of lock set after wake");
        check(!lol, "lol pin set after wake");
    endtask

    task automatic case_standby_drift();
        bit   ok;
        int   taken;
        logic [2:0] band_before;
        logic [7:0] value;
        start_locked(ok);
        if (!ok) return;
        band_before = model.ctrl_band;
        standby = 1'b1;
        #(50000.0);
        freq_scale = plus_real("drift_scale", 0.75);
        #(50000.0);
        standby = 1'b0;
        wait_lock(30000, taken);
        check(taken >= 0, "no lock within 600 us of the wake");
        read(STATUS, value);
        check(value[7:6] >= 2'd1, "no restart counted");
        check(model.ctrl_band != band_before, "band unchanged after the drift");
        $display("note: band %0d to %0d, %0d restarts, lock %0.1f us after wake", band_before,
                 model.ctrl_band, value[7:6], taken * PERIOD_NS / 1000.0);
    endtask

    task automatic case_standby_search();
        int   taken, waited;
        bit   preset_first;
        reset();
        waited = 0;
        while (model.ctrl.seq.state_code != 2'd1 && waited < 5000) begin
            cycles_wait(1);
            waited++;
        end
        check(waited < 5000, "search did not start");
        cycles_wait(700);
        standby = 1'b1;
        #(5000.0);
        standby = 1'b0;
        waited = 0;
        while (model.ctrl.seq.state_code == 2'd3 && waited < 100) begin
            cycles_wait(1);
            waited++;
        end
        preset_first = model.ctrl.seq.state_code == 2'd0 && model.ctrl_preset;
        check(preset_first, "wake before the search ended did not start at the preset");
        wait_lock(20000, taken);
        check(taken >= 0, "no lock within 400 us of the wake");
        check(model.ctrl_band == 3'd4, $sformatf("band %0d after the repeated search", model.ctrl_band));
    endtask

    task automatic case_divstop_search();
        int   taken;
        logic [7:0] value;
        reset();
        wait_lock(20000, taken);
        check(taken >= 0, "no lock within 400 us of reset");
        read(BAND, value);
        check(value[6:4] == 3'(int'(plus_real("expect_band", 3.0))),
              $sformatf("search ended in band %0d", value[6:4]));
        check(value[7], "missing feedback not recorded");
        check(model.divider.stops > 0, "the divider never stopped, so the case proves nothing");
        $display("note: band %0d, divider stopped for %0d ticks", value[6:4], model.divider.stops);
    endtask

    task automatic case_divstop_run();
        bit   ok;
        int   taken, lowest;
        real  running_stop;
        logic [2:0] band_before;
        logic [7:0] value;
        start_locked(ok);
        if (!ok) return;
        cycles_wait(500);
        band_before = model.ctrl_band;
        running_stop = stop_hz;
        stop_hz = plus_real("drop_hz", 700e6);
        lowest = band_before;
        repeat (100) begin
            @(posedge model.clk_ref);
            if (model.ctrl_band < lowest) lowest = model.ctrl_band;
        end
        stop_hz = running_stop;
        check(lowest < band_before, "band not stepped down while the divider was stopped");
        read(BAND, value);
        check(value[7], "missing feedback not recorded");
        wait_lock(40000, taken);
        check(taken >= 0, "no lock within 800 us after the divider stopped");
        cycles_wait(200);
        check(lock, "lock not held");
        check(model.ctrl_band == band_before, $sformatf("lock in band %0d, not %0d", model.ctrl_band, band_before));
        $display("note: band %0d, lowest %0d, back to %0d", band_before, lowest, model.ctrl_band);
    endtask

    task automatic case_registers();
        logic [7:0] value, kept [4];
        reset();
        cycles_wait(2);

        // Values after reset
        read(CONTROL, value);
        check(value == 8'h19, $sformatf("control reads %h after reset", value));
        read(BAND, value);
        check(value[3:0] == 4'h4, $sformatf("band reads %h after reset", value));
        read(STATUS, value);
        check(value == 8'h00, $sformatf("status reads %h after reset", value));
        read(DETECT, value);
        check(value == 8'h00, $sformatf("detector reads %h after reset", value));

        // Writable fields, reserved bits read zero
        write(DETECT, 8'hff);
        read(DETECT, value);
        check(value == 8'hff, $sformatf("detector reads %h after writing ff", value));
        write(DETECT, 8'h00);
        write(BAND, 8'h7b);
        read(BAND, value);
        check(value[3:0] == 4'h3, $sformatf("band override reads %h after writing 7b", value));
        write(CONTROL, 8'hf9);
        read(CONTROL, value);
        check(value == 8'h19, $sformatf("control reads %h after writing f9", value));

        // Status ignores writes to its read-only fields
        write(STATUS, 8'h35);
        read(STATUS, value);
        check(value[5:0] == 6'h00, $sformatf("status reads %h after writing 35", value));

        // Unknown addresses
        for (int address = 4; address < 16; address++) begin
            read(CONTROL, kept[0]);
            read(BAND, kept[1]);
            read(DETECT, kept[3]);
            write(4'(address), 8'hff);
            read(4'(address), value);
            check(value == 8'h00, $sformatf("address %0d reads %h", address, value));
            read(CONTROL, value);
            check(value == kept[0], $sformatf("write to address %0d changed control", address));
            read(BAND, value);
            check(value[3:0] == kept[1][3:0], $sformatf("write to address %0d changed band", address));
            read(DETECT, value);
            check(value == kept[3], $sformatf("write to address %0d changed the detector", address));
        end

        // Disable stops the sequencer
        write(CONTROL, 8'h18);
        cycles_wait(3);
        check(!model.ctrl_vco_en && model.ctrl_div_rst && !model.ctrl_pump_en, "disable left the loop running");
        read(STATUS, value);
        check(value[5:4] == 2'd0, $sformatf("state %0d while disabled", value[5:4]));
    endtask

    task automatic case_drift();
        bit   ok;
        int   direction, up_before, down_before, losses_before;
        real  start_c;
        logic [7:0] value;
        direction = int'(plus_real("direction", 1.0));
        start_c = plus_real("start_c", 27.0);
        temp_target = start_c;
        start_locked(ok);
        if (!ok) return;
        cycles_wait(500);
        up_before = steps_up;
        down_before = steps_down;
        losses_before = losses;
        temp_rate = plus_real("rate_c_per_ms", 50.0) * 1000.0;
        temp_target = plus_real("end_c", 125.0);
        #((temp_target > start_c ? temp_target - start_c : start_c - temp_target) / temp_rate * 1e9
          + 200000.0);
        read(STATUS, value);
        if (direction > 0) begin
            check(steps_up - up_before >= 1, "no step up");
            check(steps_down == down_before, "stepped down");
        end else begin
            check(steps_down - down_before >= 1, "no step down");
            check(steps_up == up_before, "stepped up");
        end
        check(losses == losses_before, $sformatf("%0d losses of lock", losses - losses_before));
        check(!value[3], "range limit set");
        check(lock, "not in lock at the end");
        $display("note: %0d steps up, %0d down, band %0d at the end", steps_up - up_before,
                 steps_down - down_before, model.ctrl_band);
    endtask

    task automatic case_range();
        bit   ok;
        logic [7:0] value;
        start_locked(ok);
        if (!ok) return;
        check(model.ctrl_band == 3'd7, $sformatf("locked in band %0d, not 7", model.ctrl_band));
        temp_rate = 50e3;
        temp_target = 125.0;
        #(1000000.0);
        read(STATUS, value);
        check(value[3], "range limit not set");
        check(wraps == 0, "band code wrapped");
        $display("note: band %0d at the end, status %h", model.ctrl_band, value);
    endtask

    task automatic case_manual();
        int   taken;
        bit   searched;
        logic [7:0] value;
        reset();
        write(BAND, 8'h05);
        write(CONTROL, 8'h1d);
        searched = 1'b0;
        taken = 0;
        while (!lock && taken < 20000) begin
            @(posedge model.clk_ref);
            if (model.ctrl.seq.trial_start) searched = 1'b1;
            taken++;
        end
        check(lock, "no lock in manual band");
        check(!searched, "search ran in manual band");
        read(BAND, value);
        check(value[6:4] == 3'd5, $sformatf("band %0d, not the override 5", value[6:4]));
    endtask

    task automatic case_loss();
        bit   ok;
        int   taken;
        logic [7:0] value;
        start_locked(ok);
        if (!ok) return;
        cycles_wait(200);
        freq_scale = freq_scale * plus_real("jump", 1.10);
        taken = 0;
        while (lock && taken < 500) begin
            @(posedge model.clk_ref);
            taken++;
        end
        check(!lock, "lock held through the frequency jump");
        cycles_wait(2);
        check(lol, "lol pin not set");
        wait_lock(4000, taken);
        check(taken >= 0, "no relock within 80 us");
        read(STATUS, value);
        check(value[1], "sticky loss of lock not set");
        write(STATUS, 8'h02);
        read(STATUS, value);
        check(!value[1] && !lol, "loss of lock not cleared by writing one");
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        errors      = 0;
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

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params");
        if (!$value$plusargs("case=%s", test_case))
            $fatal(1, "no +case");
        read_params(params);
        step_ns     = plus_real("step_ns", 1.0);
        temp_target = plus_real("temp_c", 27.0);
        freq_scale  = plus_real("scale", 1.0);
        stop_hz     = plus_real("stop_hz", 0.0);
        seed        = int'(plus_real("seed", 1.0));
        release_ns  = plus_real("release_ns", -1.0);
        trace       = plus_real("trace", 0.0) != 0.0;
        phase_state = 0;

        case (test_case)
            "search":         case_search();
            "calfail":        case_calfail();
            "standby":        case_standby();
            "standby_drift":  case_standby_drift();
            "standby_search": case_standby_search();
            "divstop_search": case_divstop_search();
            "divstop_run":    case_divstop_run();
            "registers":      case_registers();
            "drift":          case_drift();
            "range":          case_range();
            "manual":         case_manual();
            "loss":           case_loss();
            default:          $fatal(1, "unknown case %s", test_case);
        endcase
        check(model.failures == 0, $sformatf("%0d model assertions failed", model.failures));
        $display("case_errors = %0d", errors);
        $finish;
    end
endmodule
