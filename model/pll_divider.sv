// ----------------------------------------------------------------------------
// pll_divider.sv    feedback divider and converter clock tap by phase
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs
module pll_divider (
    input  logic tick,
    input  real  step_ns,      // tick interval
    input  real  freq,
    input  logic rst,
    input  real  stop_hz,      // the chain stops above this, 0 for never
    input  real  first_edge,   // ns, first feedback edge after release, or random if negative
    input  int   seed,
    output logic fb,
    output logic fb_half,
    output real  adc_cycles,   // converter clock cycles since the first ring edge
    output int   stops         // ticks spent stopped
);
    import stillock_model_pkg::*;

    real  ring;       // ring cycles since release, less the start offset
    real  next_toggle;
    real  last_ns, last_freq;
    real  edge_delay;
    logic pending;
    bit [31:0] state;
    event edge_due;

    initial begin
        ring        = 0.0;
        next_toggle = 0.0;
        last_ns     = 0.0;
        last_freq   = 0.0;
        pending     = 1'b0;
        fb          = 1'b0;
        fb_half     = 1'b0;
        adc_cycles  = 0.0;
        stops       = 0;
        state       = 0;
    end

    function automatic real draw();
        // xorshift32, fixed by the seed
        if (state == 0) state = (seed == 0) ? 32'h1234567 : seed;
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return real'(state & 32'hffffff) / 16777216.0;
    endfunction

    // Release, the chain toggles on ring edges 1, 9, 17 and so on
    always @(negedge rst) begin
        last_ns   = $realtime;
        last_freq = freq;
        if (first_edge >= 0.0)
            ring = -(first_edge - $realtime) * 1e-9 * freq;
        else
            ring = -(1.0 - draw()) - T_DIVIDER * freq;
        next_toggle = 0.0;
        pending = 1'b0;
    end

    always @(posedge rst) begin
        fb      = 1'b0;
        fb_half = 1'b0;
        pending = 1'b0;
    end

    // The phase is advanced just after each tick, once the filter and the
    // ring have taken their values for it.
    always @(tick) begin
        #(1e-6);
        if (!rst) begin
            if (stop_hz > 0.0 && (freq > stop_hz || last_freq > stop_hz)) begin
                stops++;
            end else begin
                ring += 0.5 * (freq + last_freq) * ($realtime - last_ns) * 1e-9;
            end
            adc_cycles = ring / 4.0;
            if (!pending && freq > 0.0 && !(stop_hz > 0.0 && freq > stop_hz)) begin
                edge_delay = (next_toggle - ring) / freq * 1e9;
                // A delay under the 1 fs time step would round to #0, which
                // the scheduler refuses, so such an edge is taken now.
                if (edge_delay < 1e-6) begin
                    toggle();
                end else if (edge_delay <= step_ns) begin
                    pending = 1'b1;
                    -> edge_due;
                end
            end
        end
        last_ns   = $realtime;
        last_freq = freq;
    end

    always @(edge_due) begin
        #(edge_delay);
        if (pending && !rst) toggle();
        pending = 1'b0;
    end

    task automatic toggle();
        next_toggle += N_DIV / 2.0;
        fb = !fb;
        if (fb)
            fb_half = !fb_half;
    endtask
endmodule
