// ----------------------------------------------------------------------------
// pll_pfd.sv    tri-state PFD with delayed loss-of-lock flags
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs
module pll_pfd (
    input  logic ref_clk,
    input  logic fb_clk,
    input  logic en,
    input  real  temp_c,
    output logic up,
    output logic dn,
    output logic ref_fast,
    output logic fb_fast
);
    import stillock_model_pkg::*;

    initial begin
        up       = 1'b0;
        dn       = 1'b0;
        ref_fast = 1'b0;
        fb_fast  = 1'b0;
    end

    always @(posedge ref_clk) if (en) up = 1'b1;
    always @(posedge fb_clk)  if (en) dn = 1'b1;

    // Reset path, edges inside the reset pulse are lost
    always @(up or dn or en) begin
        if (!en) begin
            up = 1'b0;
            dn = 1'b0;
        end else if (up && dn) begin
            #(T_RESET * 1e9);
            up = 1'b0;
            dn = 1'b0;
        end
    end

    // Flags sample UP and DN the flag delay after their own edge
    always @(posedge ref_clk) begin
        #(lookup(flag_table, 0, temp_c) * 1e9);
        ref_fast = up;
    end

    always @(posedge fb_clk) begin
        #(lookup(flag_table, 0, temp_c) * 1e9);
        fb_fast = dn;
    end
endmodule
