// ----------------------------------------------------------------------------
// stillock_track.sv    band steps that follow control-voltage drift
// ----------------------------------------------------------------------------
module stillock_track (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       vctrl_hi,
    input  logic       vctrl_lo,
    input  logic [2:0] band,
    output logic       step_up,
    output logic       step_down,
    output logic       range_hit
);
    localparam int HOLD  = 64;
    localparam int PAUSE = 8192;

    logic [6:0]  held;
    logic [13:0] pause;
    logic        held_hi;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held      <= '0;
            held_hi   <= 1'b0;
            pause     <= '0;
            step_up   <= 1'b0;
            step_down <= 1'b0;
            range_hit <= 1'b0;
        end else begin
            step_up   <= 1'b0;
            step_down <= 1'b0;
            range_hit <= 1'b0;

            // Pause after a step, counted in lock or out
            if (pause != 0)
                pause <= pause - 14'd1;

            if (!active || pause != 0 || (!vctrl_hi && !vctrl_lo) || (vctrl_hi && vctrl_lo)) begin
                held <= '0;
            end else if (held != 0 && held_hi != vctrl_hi) begin
                held    <= 7'd1;
                held_hi <= vctrl_hi;
            end else if (held + 7'd1 == 7'(HOLD)) begin
                held  <= '0;
                pause <= 14'(PAUSE);
                if (vctrl_hi) begin
                    if (band == 3'd7) range_hit <= 1'b1;
                    else              step_up   <= 1'b1;
                end else begin
                    if (band == 3'd0) range_hit <= 1'b1;
                    else              step_down <= 1'b1;
                end
            end else begin
                held    <= held + 7'd1;
                held_hi <= vctrl_hi;
            end
        end
    end
endmodule
