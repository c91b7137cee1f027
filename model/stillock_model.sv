// ----------------------------------------------------------------------------
// stillock_model.sv    real-number loop around the stillock controller
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs
module stillock_model (
    input  logic       rst_n,
    input  logic       standby,
    input  real        step_ns,

    // Register port
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // Loop held open of the controller
    input  logic       bypass,
    input  logic [2:0] bypass_band,
    input  logic       bypass_on,
    input  real        first_edge,
    input  logic       load,
    input  real        load_v,        // vctrl, across C3
    input  real        load_c1_v,
    input  real        load_cp_v,

    // Surroundings
    input  real        temp_target,
    input  real        temp_rate,
    input  real        freq_scale,
    input  real        pump_scale,    // phase detector gain over the measured pump's
    input  real        ref_shift,     // ns added to the next low half of the reference
    input  real        stop_hz,
    input  int         seed,

    output logic       lock,
    output logic       lol
);
    import stillock_model_pkg::*;

    logic       clk_ref, tick;
    logic       ref_fast, fb_fast, vctrl_hi, vctrl_lo, fb, fb_half;
    logic       up, dn;
    logic [2:0] ctrl_band, band;
    logic       ctrl_band_fast, band_fast;
    logic       ctrl_pump_en, ctrl_pfd_en, ctrl_preset, ctrl_vco_en, ctrl_div_rst, out_en;
    logic       pump_en, pfd_en, preset, vco_en, div_rst;
    real        temp_c, vcp, vctrl, current, freq, adc_cycles;
    int         stops;
    int         failures;

    // ------------------------------------------------------------------------
    // Reference clock and integration tick
    // ------------------------------------------------------------------------
    initial begin
        clk_ref = 1'b0;
        tick    = 1'b0;
        failures = 0;
    end

    // A late reference edge is a longer low half-period, so no edge is lost.
    always begin
        #(0.5e9 / F_REF + (clk_ref ? 0.0 : ref_shift));
        clk_ref = !clk_ref;
    end
    always #(step_ns) tick = !tick;

    // ------------------------------------------------------------------------
    // Controller, or the scenario's own settings
    // ------------------------------------------------------------------------
    stillock_ctrl ctrl (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .standby   (standby),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .ref_fast  (ref_fast),
        .fb_fast   (fb_fast),
        .vctrl_hi  (vctrl_hi),
        .vctrl_lo  (vctrl_lo),
        .fb_half   (fb_half),
        .band      (ctrl_band),
        .band_fast (ctrl_band_fast),
        .pump_en   (ctrl_pump_en),
        .pfd_en    (ctrl_pfd_en),
        .preset    (ctrl_preset),
        .vco_en    (ctrl_vco_en),
        .div_rst   (ctrl_div_rst),
        .out_en    (out_en),
        .lock      (lock),
        .lol       (lol)
    );

    assign band      = bypass ? bypass_band : ctrl_band;
    assign band_fast = bypass ? 1'b0        : ctrl_band_fast;
    assign pump_en   = bypass ? bypass_on   : ctrl_pump_en;
    assign pfd_en    = bypass ? bypass_on   : ctrl_pfd_en;
    assign preset    = bypass ? 1'b0        : ctrl_preset;
    assign vco_en    = bypass ? 1'b1        : ctrl_vco_en;
    assign div_rst   = bypass ? !bypass_on  : ctrl_div_rst;

    // ------------------------------------------------------------------------
    // Analog core
    // ------------------------------------------------------------------------
    pll_temp temp (
        .tick     (tick),
        .target_c (temp_target),
        .rate     (temp_rate),
        .temp_c   (temp_c)
    );

    pll_pfd pfd (
        .ref_clk  (clk_ref),
        .fb_clk   (fb),
        .en       (pfd_en),
        .temp_c   (temp_c),
        .up       (up),
        .dn       (dn),
        .ref_fast (ref_fast),
        .fb_fast  (fb_fast)
    );

    pll_pump_filter filter (
        .tick    (tick),
        .step_ns (step_ns),
        .up      (up),
        .dn      (dn),
        .pump_en (pump_en),
        .preset  (preset),
        .temp_c  (temp_c),
        .load    (load),
        .load_v  (load_v),
        .load_c1 (load_c1_v),
        .load_cp (load_cp_v),
        .gain    (pump_scale),
        .vcp     (vcp),
        .vctrl   (vctrl),
        .current (current)
    );

    pll_window window (
        .vctrl (vctrl),
        .hi    (vctrl_hi),
        .lo    (vctrl_lo)
    );

    pll_osc osc (
        .tick      (tick),
        .vctrl     (vctrl),
        .temp_c    (temp_c),
        .band      (band),
        .band_fast (band_fast),
        .en        (vco_en),
        .scale     (freq_scale),
        .freq      (freq)
    );

    pll_divider divider (
        .tick       (tick),
        .step_ns    (step_ns),
        .freq       (freq),
        .rst        (div_rst),
        .stop_hz    (stop_hz),
        .first_edge (first_edge),
        .seed       (seed),
        .fb         (fb),
        .fb_half    (fb_half),
        .adc_cycles (adc_cycles),
        .stops      (stops)
    );

    // ------------------------------------------------------------------------
    // Assertions on lock, flags and band code
    // ------------------------------------------------------------------------
    logic [2:0] last_band;
    logic       last_lock;

    always @(posedge clk_ref) begin
        if (rst_n && !bypass) begin
            assert (!$isunknown({ctrl_band, ctrl_band_fast, ctrl_pump_en, ctrl_pfd_en, ctrl_preset,
                                 ctrl_vco_en, ctrl_div_rst, out_en, lock, lol}))
            else fail("controller output unknown");

            assert (!$isunknown({ref_fast, fb_fast, vctrl_hi, vctrl_lo}))
            else fail("analog flag unknown");

            assert (!lock || (ctrl_pump_en && ctrl_pfd_en && ctrl_vco_en && !ctrl_div_rst && !ctrl_preset))
            else fail("lock asserted with the loop open");

            assert (!ctrl_pump_en || !ctrl_preset)
            else fail("pump enabled into the preset switch");

            assert (!(lock && last_lock) || ctrl_band == last_band || ctrl.manual
                    || ctrl_band - last_band == 3'd1 || last_band - ctrl_band == 3'd1)
            else fail("band moved by more than one step in lock");
        end
        last_band = ctrl_band;
        last_lock = lock;
    end

    task automatic fail(input string what);
        failures++;
        $display("assertion failed at %0.3f us: %s", $realtime / 1000.0, what);
    endtask
endmodule
