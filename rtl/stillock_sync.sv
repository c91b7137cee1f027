// ----------------------------------------------------------------------------
// stillock_sync.sv    two-flop synchroniser into the reference domain
// ----------------------------------------------------------------------------
module stillock_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] async_in,
    output logic [WIDTH-1:0] sync_out
);
    logic [WIDTH-1:0] stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage    <= '0;
            sync_out <= '0;
        end else begin
            stage    <= async_in;
            sync_out <= stage;
        end
    end
endmodule
