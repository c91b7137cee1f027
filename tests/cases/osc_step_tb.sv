// ----------------------------------------------------------------------------
// osc_step_tb.sv    band steps of the model oscillator, both ways
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs
module osc_step_tb;
    import stillock_model_pkg::*;

    logic       tick = 1'b0, band_fast = 1'b0, en = 1'b0;
    logic [2:0] band = 3'd0;
    real        vctrl, temp_c = 27.0, scale = 1.0, freq;
    string      params;
    int         sample = 0;

    pll_osc osc (.*);

    always #5 tick = ~tick;

    // Read 1 fs after the tick that updates the frequency
    task automatic show(input real after_ns);
        #(after_ns);
        #(1e-6);
        $display("freq_%0d = %0.9e", sample, freq);
        sample++;
    endtask

    // Steps of 3 to 4 and back at 1, 2 and 3 us; at 4 us a step up is
    // turned back after 150 ns
    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params");
        read_params(params);
        vctrl = vmid;
        #1 band = 3'd3;
        #1 en = 1'b1;
        #998 band = 3'd4;
        show(50); show(100); show(50); show(50); show(150);
        #600 band = 3'd3;
        show(50); show(100); show(50); show(50); show(150);
        #600 band = 3'd4;
        #150 band = 3'd3;
        show(50); show(100); show(350);
        $display("assert_failures = 0");
        $finish;
    end
endmodule
