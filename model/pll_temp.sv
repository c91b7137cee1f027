// ----------------------------------------------------------------------------
// pll_temp.sv    die temperature slewing to a target
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs
module pll_temp (
    input  logic tick,
    input  real  target_c,
    input  real  rate,         // C/s, 0 for a jump
    output real  temp_c
);
    real last_ns;

    initial begin
        temp_c  = 27.0;
        last_ns = 0.0;
    end

    always @(tick or target_c) begin
        real move;
        move = rate * ($realtime - last_ns) * 1e-9;
        last_ns = $realtime;
        if (rate <= 0.0)
            temp_c = target_c;
        else if (temp_c < target_c)
            temp_c = (temp_c + move > target_c) ? target_c : temp_c + move;
        else if (temp_c > target_c)
            temp_c = (temp_c - move < target_c) ? target_c : temp_c - move;
    end
endmodule
