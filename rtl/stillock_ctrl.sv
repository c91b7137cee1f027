// ----------------------------------------------------------------------------
// stillock_ctrl.sv    stillock loop controller, reference clock domain
// ----------------------------------------------------------------------------
module stillock_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       standby,

    // Register port
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // Analog flags
    input  logic       ref_fast,
    input  logic       fb_fast,
    input  logic       vctrl_hi,
    input  logic       vctrl_lo,
    input  logic       fb_half,

    // Analog controls
    output logic [2:0] band,
    output logic       band_fast,
    output logic       pump_en,
    output logic       pfd_en,
    output logic       preset,
    output logic       vco_en,
    output logic       div_rst,
    output logic       out_en,

    // Status pins
    output logic       lock,
    output logic       lol
);
    logic       rst_sync_n;
    logic       ref_fast_s, fb_fast_s, vctrl_hi_s, vctrl_lo_s, standby_s;
    logic       stall, stall_armed;
    logic       enable, standby_bit, manual, drift_enable, output_enable;
    logic [2:0] override;
    logic [1:0] wait_select, lock_select, loss_select, wake_select;
    logic [11:0] settle_cycles;
    logic [4:0] wake_cycles;
    logic       loss, running, cal_fail, search_start, restart, stepped_down;
    logic       step_up, step_down, range_hit;
    logic [1:0] state_code;
    logic       pfd_req, pump_req;

    stillock_reset_sync reset_sync (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // Synchronisers
    stillock_sync #(.WIDTH(5)) flag_sync (
        .clk      (clk_ref),
        .rst_n    (rst_sync_n),
        .async_in ({ref_fast, fb_fast, vctrl_hi, vctrl_lo, standby}),
        .sync_out ({ref_fast_s, fb_fast_s, vctrl_hi_s, vctrl_lo_s, standby_s})
    );

    stillock_fbsense fbsense (
        .clk     (clk_ref),
        .rst_n   (rst_sync_n),
        .fb_half (fb_half),
        .armed   (stall_armed),
        .stall   (stall)
    );

    // Registers
    stillock_regs regs (
        .clk           (clk_ref),
        .rst_n         (rst_sync_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .lock          (lock),
        .loss          (loss),
        .cal_fail      (cal_fail),
        .range_hit     (range_hit),
        .search_start  (search_start),
        .restart       (restart),
        .stalled       (stepped_down || stall),
        .state_code    (state_code),
        .band          (band),
        .enable        (enable),
        .standby       (standby_bit),
        .manual        (manual),
        .drift_enable  (drift_enable),
        .output_enable (output_enable),
        .override      (override),
        .wait_select   (wait_select),
        .lock_select   (lock_select),
        .loss_select   (loss_select),
        .wake_select   (wake_select),
        .lost          (lol)
    );

    always_comb begin
        case (wait_select)
            2'd1:    settle_cycles = 12'd1024;
            2'd2:    settle_cycles = 12'd2048;
            2'd3:    settle_cycles = 12'd256;
            default: settle_cycles = 12'd512;
        endcase
    end

    // Wake wait, from the oscillator's enable to the divider release
    always_comb begin
        case (wake_select)
            2'd1:    wake_cycles = 5'd6;
            2'd2:    wake_cycles = 5'd16;
            2'd3:    wake_cycles = 5'd3;
            default: wake_cycles = 5'd8;
        endcase
    end

    // Sequencer and band search
    stillock_seq seq (
        .clk           (clk_ref),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .standby       (standby_s || standby_bit),
        .manual        (manual),
        .override      (override),
        .settle_cycles (settle_cycles),
        .wake_cycles   (wake_cycles),
        .ref_fast      (ref_fast_s),
        .fb_fast       (fb_fast_s),
        .stall         (stall),
        .fb_half       (fb_half),
        .lock          (lock),
        .step_up       (step_up),
        .step_down     (step_down),
        .band          (band),
        .band_fast     (band_fast),
        .vco_en        (vco_en),
        .div_rst       (div_rst),
        .preset        (preset),
        .pfd_req       (pfd_req),
        .pump_req      (pump_req),
        .running       (running),
        .stall_armed   (stall_armed),
        .state_code    (state_code),
        .cal_fail      (cal_fail),
        .search_start  (search_start),
        .restart       (restart),
        .stepped_down  (stepped_down)
    );

    // Lock detection and drift tracking
    stillock_lockdet lockdet (
        .clk         (clk_ref),
        .rst_n       (rst_sync_n),
        .active      (running && pump_en && !standby_s && !standby_bit && enable),
        .flag        (ref_fast_s || fb_fast_s),
        .lock_select (lock_select),
        .loss_select (loss_select),
        .lock        (lock),
        .loss        (loss)
    );

    stillock_track track (
        .clk       (clk_ref),
        .rst_n     (rst_sync_n),
        .active    (lock && drift_enable && !manual),
        .vctrl_hi  (vctrl_hi_s),
        .vctrl_lo  (vctrl_lo_s),
        .band      (band),
        .step_up   (step_up),
        .step_down (step_down),
        .range_hit (range_hit)
    );

    // PFD and pump follow on the falling edge, so that the first reference
    // edge after a divider release pairs with the first feedback edge.
    always_ff @(negedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            pfd_en  <= 1'b0;
            pump_en <= 1'b0;
        end else begin
            pfd_en  <= pfd_req;
            pump_en <= pump_req;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) out_en <= 1'b0;
        else             out_en <= output_enable && running && lock;
    end
endmodule
