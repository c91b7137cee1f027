// ----------------------------------------------------------------------------
// stillock_fbsense.sv    feedback activity from the halved feedback clock
// ----------------------------------------------------------------------------
module stillock_fbsense #(
    parameter int LIMIT = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic fb_half,
    input  logic armed,
    output logic stall
);
    logic       sample;
    logic [1:0] stage;
    logic [3:0] quiet;

    // In lock the feedback edge sits on the rising reference edge, so the
    // first sample is taken on the falling edge to stay clear of it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sample <= 1'b0;
        else        sample <= fb_half;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) stage <= '0;
        else        stage <= {stage[0], sample};
    end

    // Cycles without a toggle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            quiet <= '0;
        else if (!armed || stage[1] != stage[0])
            quiet <= '0;
        else if (quiet != 4'(LIMIT))
            quiet <= quiet + 4'd1;
    end

    assign stall = armed && quiet == 4'(LIMIT);
endmodule
