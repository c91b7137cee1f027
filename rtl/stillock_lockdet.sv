// ----------------------------------------------------------------------------
// stillock_lockdet.sv    lock and loss-of-lock detection from the flags
// ----------------------------------------------------------------------------
module stillock_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       flag,
    input  logic [1:0] lock_select,
    input  logic [1:0] loss_select,
    output logic       lock,
    output logic       loss
);
    logic [7:0]  clean;
    logic [7:0]  clean_target;
    logic [15:0] history;
    logic [4:0]  flagged;
    logic [4:0]  loss_target;

    always_comb begin
        case (lock_select)
            2'd1:    clean_target = 8'd64;
            2'd2:    clean_target = 8'd128;
            2'd3:    clean_target = 8'd16;
            default: clean_target = 8'd32;
        endcase
        case (loss_select)
            2'd1:    loss_target = 5'd5;
            2'd2:    loss_target = 5'd6;
            2'd3:    loss_target = 5'd8;
            default: loss_target = 5'd4;
        endcase
    end

    // Flagged cycles in the last sixteen, this one included
    always_comb begin
        flagged = {4'd0, flag};
        for (int i = 0; i < 15; i++)
            flagged = flagged + {4'd0, history[i]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock    <= 1'b0;
            loss    <= 1'b0;
            clean   <= '0;
            history <= '0;
        end else begin
            loss <= 1'b0;
            if (!active) begin
                lock    <= 1'b0;
                clean   <= '0;
                history <= '0;
            end else if (!lock) begin
                history <= '0;
                if (flag)
                    clean <= '0;
                else if (clean + 8'd1 == clean_target) begin
                    clean <= '0;
                    lock  <= 1'b1;
                end else
                    clean <= clean + 8'd1;
            end else begin
                history <= {history[14:0], flag};
                if (flagged >= loss_target) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                end
            end
        end
    end
endmodule
