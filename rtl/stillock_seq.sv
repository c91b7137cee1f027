// ----------------------------------------------------------------------------
// stillock_seq.sv    start-up sequencer, band search, standby and restart
// ----------------------------------------------------------------------------
module stillock_seq (
    input  logic        clk,
    input  logic        rst_n,

    // Control
    input  logic        enable,
    input  logic        standby,
    input  logic        manual,
    input  logic [2:0]  override,
    input  logic [11:0] settle_cycles,
    input  logic [4:0]  wake_cycles,

    // Flags and detectors
    input  logic        ref_fast,
    input  logic        fb_fast,
    input  logic        stall,
    input  logic        fb_half,
    input  logic        lock,
    input  logic        step_up,
    input  logic        step_down,

    // Analog core
    output logic [2:0]  band,
    output logic        band_fast,
    output logic        vco_en,
    output logic        div_rst,
    output logic        preset,
    output logic        pfd_req,
    output logic        pump_req,

    // Status
    output logic        running,
    output logic        stall_armed,
    output logic [1:0]  state_code,
    output logic        cal_fail,
    output logic        search_start,
    output logic        restart,
    output logic        stepped_down
);
    localparam int BIAS_CYCLES   = 1024;
    localparam int PRESET_CYCLES = 512;
    localparam int NO_LOCK       = 4096;

    typedef enum logic [3:0] {
        OFF, BIAS, PRESET, TRIAL, DECIDE, SETTLE, RELEASE, RUN, STANDBY, WAKE
    } state_t;

    state_t      state;
    logic [12:0] timer;
    logic [11:0] pause;
    logic        searched;
    logic        div_hold, pfd_on;

    // Search registers
    logic [1:0]  step;
    logic [2:0]  base;
    logic [2:0]  code;
    logic        have_low, have_high;
    logic        low_fast, low_slow, high_slow;
    logic [9:0]  low_edges, high_edges;

    // Trial
    logic        trial_start, trial_done, trial_released;
    logic        trial_fast, trial_slow;
    logic [8:0]  trial_count;
    logic [9:0]  trial_frequency;
    logic        trial_abort;

    stillock_trial trial (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (trial_start),
        .abort         (trial_abort),
        .counted       (step >= 2'd2),
        .settle_cycles (settle_cycles),
        .ref_fast      (ref_fast),
        .fb_fast       (fb_fast),
        .stall         (stall),
        .fb_half       (fb_half),
        .released      (trial_released),
        .done          (trial_done),
        .fast          (trial_fast),
        .slow          (trial_slow),
        .count         (trial_count),
        .frequency     (trial_frequency)
    );

    // Final choice between the successive approximation's base and the band
    // above it, by their feedback counts against the count in lock. An exact
    // tie keeps the base.
    localparam logic [9:0] TARGET_COUNT = 10'd256;

    logic [9:0] low_error, high_error;
    logic       high_nearer;

    assign low_error   = low_edges > TARGET_COUNT ? low_edges - TARGET_COUNT : TARGET_COUNT - low_edges;
    assign high_error  = high_edges > TARGET_COUNT ? high_edges - TARGET_COUNT : TARGET_COUNT - high_edges;
    assign high_nearer = high_error < low_error;

    assign trial_abort = !enable || (standby && state == TRIAL);
    assign stall_armed = trial_released || (state == RUN && pause == 0);
    assign running     = state == RUN;

    // A trial releases the dividers and enables the PFD by itself
    assign div_rst = div_hold && !trial_released;
    assign pfd_req = pfd_on || trial_released;

    always_comb begin
        case (state)
            TRIAL, DECIDE, SETTLE: state_code = 2'd1;
            RUN, RELEASE:          state_code = 2'd2;
            STANDBY, WAKE:         state_code = 2'd3;
            default:               state_code = 2'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            pause        <= '0;
            searched     <= 1'b0;
            step         <= '0;
            base         <= '0;
            code         <= 3'd4;
            have_low     <= 1'b0;
            have_high    <= 1'b0;
            low_fast     <= 1'b0;
            low_slow     <= 1'b0;
            high_slow    <= 1'b0;
            low_edges    <= '0;
            high_edges   <= '0;
            band         <= 3'd4;
            band_fast    <= 1'b0;
            vco_en       <= 1'b0;
            div_hold     <= 1'b1;
            preset       <= 1'b0;
            pfd_on       <= 1'b0;
            pump_req     <= 1'b0;
            cal_fail     <= 1'b0;
            trial_start  <= 1'b0;
            search_start <= 1'b0;
            restart      <= 1'b0;
            stepped_down <= 1'b0;
        end else begin
            trial_start  <= 1'b0;
            search_start <= 1'b0;
            restart      <= 1'b0;
            stepped_down <= 1'b0;
            timer        <= timer + 13'd1;
            if (pause != 0)
                pause <= pause - 12'd1;

            if (!enable) begin
                state    <= OFF;
                vco_en   <= 1'b0;
                div_hold <= 1'b1;
                preset   <= 1'b0;
                pfd_on   <= 1'b0;
                pump_req <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state <= BIAS;
                        timer <= '0;
                    end

                    // Bias start-up
                    BIAS: if (timer == 13'(BIAS_CYCLES - 1)) begin
                        state     <= PRESET;
                        timer     <= '0;
                        vco_en    <= 1'b1;
                        preset    <= 1'b1;
                        band_fast <= 1'b1;
                        band      <= manual ? override : 3'd4;
                    end

                    // Filter preset to the window centre, pump off
                    PRESET: begin
                        if (standby) begin
                            state <= STANDBY;
                            enter_standby();
                        end else if (timer == 13'(PRESET_CYCLES - 1)) begin
                            if (manual) begin
                                band     <= override;
                                searched <= 1'b1;
                                state    <= SETTLE;
                                timer    <= '0;
                            end else begin
                                search_start <= 1'b1;
                                cal_fail     <= 1'b0;
                                searched     <= 1'b0;
                                step         <= '0;
                                base         <= '0;
                                code         <= 3'd4;
                                band         <= 3'd4;
                                have_low     <= 1'b0;
                                have_high    <= 1'b0;
                                trial_start  <= 1'b1;
                                state        <= TRIAL;
                            end
                        end
                    end

                    // Trial of the current code
                    TRIAL: begin
                        if (standby) begin
                            state <= STANDBY;
                            enter_standby();
                        end else if (trial_done) begin
                            state <= DECIDE;
                            if (step < 2'd3) begin
                                if (!trial_fast)
                                    base <= code;
                            end
                            // Keep the result under the low or high candidate
                            if (step == 2'd2 && !trial_fast || step == 2'd3 && code == base) begin
                                have_low  <= 1'b1;
                                low_fast  <= trial_fast;
                                low_slow  <= trial_slow;
                                low_edges <= trial_frequency;
                            end else if (step >= 2'd2) begin
                                have_high  <= 1'b1;
                                high_slow  <= trial_slow;
                                high_edges <= trial_frequency;
                            end
                        end
                    end

                    // Next trial, or the kept code
                    DECIDE: begin
                        if (step < 2'd2) begin
                            step        <= step + 2'd1;
                            code        <= base | (3'd2 >> step);
                            band        <= base | (3'd2 >> step);
                            trial_start <= 1'b1;
                            state       <= TRIAL;
                        end else if (step == 2'd2 && !have_low) begin
                            step        <= 2'd3;
                            code        <= base;
                            band        <= base;
                            trial_start <= 1'b1;
                            state       <= TRIAL;
                        end else if (step == 2'd2 && base != 3'd7) begin
                            step        <= 2'd3;
                            code        <= base + 3'd1;
                            band        <= base + 3'd1;
                            trial_start <= 1'b1;
                            state       <= TRIAL;
                        end else begin
                            // The nearer count wins, and an end code that
                            // still points outward cannot be calibrated.
                            searched <= 1'b1;
                            state    <= SETTLE;
                            timer    <= '0;
                            if (have_high && high_nearer) begin
                                band     <= base + 3'd1;
                                cal_fail <= base == 3'd6 && high_slow;
                            end else begin
                                band     <= base;
                                cal_fail <= (base == 3'd7 && low_slow) || (base == 3'd0 && low_fast);
                            end
                        end
                    end

                    // Final band settling before the pump starts
                    SETTLE: begin
                        if (standby) begin
                            state <= STANDBY;
                            enter_standby();
                        end else if (timer >= {1'b0, settle_cycles} - 13'd1) begin
                            state <= RELEASE;
                        end
                    end

                    // Dividers released on this rising edge, PFD and pump
                    // enabled on the falling edge after it
                    RELEASE: begin
                        div_hold  <= 1'b0;
                        preset    <= 1'b0;
                        pfd_on    <= 1'b1;
                        pump_req  <= 1'b1;
                        band_fast <= 1'b0;
                        state     <= RUN;
                        timer     <= '0;
                        pause     <= '0;
                    end

                    // Closed loop
                    RUN: begin
                        if (manual)
                            band <= override;
                        if (lock)
                            timer <= '0;

                        if (standby) begin
                            state <= STANDBY;
                            enter_standby();
                        end else if (timer == 13'(NO_LOCK - 1)) begin
                            restart   <= 1'b1;
                            state     <= PRESET;
                            timer     <= '0;
                            div_hold  <= 1'b1;
                            pfd_on    <= 1'b0;
                            pump_req  <= 1'b0;
                            preset    <= 1'b1;
                            band_fast <= 1'b1;
                            band      <= manual ? override : 3'd4;
                        end else if (stall && !manual) begin
                            stepped_down <= 1'b1;
                            band_fast    <= 1'b1;
                            pause        <= settle_cycles;
                            if (band != 3'd0)
                                band <= band - 3'd1;
                        end else if (!manual && step_up) begin
                            band_fast <= 1'b0;
                            band      <= band + 3'd1;
                        end else if (!manual && step_down) begin
                            band_fast <= 1'b0;
                            band      <= band - 3'd1;
                        end
                    end

                    // Oscillator stopped, band and filter charge kept
                    STANDBY: if (!standby) begin
                        vco_en <= 1'b1;
                        timer  <= '0;
                        if (searched) begin
                            state <= WAKE;
                            pause <= {7'd0, wake_cycles} - 12'd2;
                        end else begin
                            state     <= PRESET;
                            preset    <= 1'b1;
                            band_fast <= 1'b1;
                            band      <= manual ? override : 3'd4;
                        end
                    end

                    // The wait is loaded on leaving STANDBY, and RELEASE
                    // takes one more edge, so the dividers leave reset
                    // wake_cycles edges after the oscillator's enable. A WAKE
                    // forced with no wait loaded, as in the transistor loop
                    // runs, releases on its third edge as before.
                    WAKE: if (timer != 13'd0 && pause == 12'd0)
                        state <= RELEASE;

                    default: state <= OFF;
                endcase
            end
        end
    end

    task automatic enter_standby();
        vco_en   <= 1'b0;
        div_hold <= 1'b1;
        preset   <= 1'b0;
        pfd_on   <= 1'b0;
        pump_req <= 1'b0;
    endtask
endmodule
