// ----------------------------------------------------------------------------
// trial_bench.sv    one band trial against a steady fb_half
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module trial_bench;
    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, counted = 1'b0, fb_half = 1'b0;
    logic       released, done, fast, slow, stall;
    logic [8:0] count;
    logic [9:0] frequency;
    integer     period_ps, phase_ps, stuck, counted_arg, cycles;

    stillock_trial trial (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .abort         (1'b0),
        .counted       (counted),
        .settle_cycles (12'd16),
        .ref_fast      (1'b0),
        .fb_fast       (1'b0),
        .stall         (stall),
        .fb_half       (fb_half),
        .released      (released),
        .done          (done),
        .fast          (fast),
        .slow          (slow),
        .count         (count),
        .frequency     (frequency)
    );

    stillock_fbsense fbsense (
        .clk     (clk),
        .rst_n   (rst_n),
        .fb_half (fb_half),
        .armed   (released),
        .stall   (stall)
    );

    always #10 clk = !clk;

    // Feedback from the first edge on, or never with +stuck=1
    initial begin
        if (!$value$plusargs("period_ps=%d", period_ps) || !$value$plusargs("phase_ps=%d", phase_ps)
            || !$value$plusargs("stuck=%d", stuck) || !$value$plusargs("counted=%d", counted_arg))
            $fatal(1, "trial bench needs +period_ps, +phase_ps, +stuck and +counted");
        #(phase_ps / 1000.0);
        if (stuck == 0)
            forever #(period_ps / 2000.0) fb_half = !fb_half;
    end

    initial begin
        #25 rst_n = 1'b1;
        @(posedge clk) #1;
        counted = counted_arg != 0;
        start   = 1'b1;
        @(posedge clk) #1;
        start  = 1'b0;
        cycles = 0;
        while (!done && cycles < 2000) begin
            @(posedge clk) #1;
            cycles = cycles + 1;
        end
        $display("done = %0d", done);
        $display("cycles = %0d", cycles);
        $display("fast = %0d", fast);
        $display("frequency = %0d", frequency);
        $finish;
    end
endmodule
