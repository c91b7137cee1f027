// ----------------------------------------------------------------------------
// stillock_fcount.sv    feedback edge count over a reference-domain window
// ----------------------------------------------------------------------------
module stillock_fcount (
    input  logic       rst_n,
    input  logic       fb_half,
    input  logic       gate,
    output logic [9:0] count
);
    // Each edge of fb_half takes the gate through its own two flops, so the
    // two halves start and stop on their own edges and the sum can be odd.
    // The gate must come straight from a reference-domain flop. The sum is
    // read only after the gate has been low for the reader's hold time.
    logic [1:0] rise_gate, fall_gate;
    logic [8:0] rises, falls;

    // Rising edges
    always_ff @(posedge fb_half or negedge rst_n) begin
        if (!rst_n) begin
            rise_gate <= '0;
            rises     <= '0;
        end else begin
            rise_gate <= {rise_gate[0], gate};
            if (rise_gate == 2'b01)
                rises <= '0;
            else if (rise_gate[1] && rises != '1)
                rises <= rises + 9'd1;
        end
    end

    // Falling edges
    always_ff @(negedge fb_half or negedge rst_n) begin
        if (!rst_n) begin
            fall_gate <= '0;
            falls     <= '0;
        end else begin
            fall_gate <= {fall_gate[0], gate};
            if (fall_gate == 2'b01)
                falls <= '0;
            else if (fall_gate[1] && falls != '1)
                falls <= falls + 9'd1;
        end
    end

    assign count = {1'b0, rises} + {1'b0, falls};
endmodule
