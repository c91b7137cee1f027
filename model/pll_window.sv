// ----------------------------------------------------------------------------
// pll_window.sv    drift-window comparators with hysteresis
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs
module pll_window (
    input  real  vctrl,
    output logic hi,
    output logic lo
);
    import stillock_model_pkg::*;

    initial begin
        hi = 1'b0;
        lo = 1'b0;
    end

    always @(vctrl) begin
        if (!hi && vctrl > vh)
            hi = 1'b1;
        else if (hi && vctrl < vh - hyst)
            hi = 1'b0;
        if (!lo && vctrl < vl)
            lo = 1'b1;
        else if (lo && vctrl > vl + hyst)
            lo = 1'b0;
    end
endmodule
