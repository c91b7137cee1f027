// ----------------------------------------------------------------------------
// stillock_regs.sv    control, band, status and detector registers
// ----------------------------------------------------------------------------
module stillock_regs (
    input  logic       clk,
    input  logic       rst_n,

    // Register port
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // Events and levels from the loop
    input  logic       lock,
    input  logic       loss,
    input  logic       cal_fail,
    input  logic       range_hit,
    input  logic       search_start,
    input  logic       restart,
    input  logic       stalled,
    input  logic [1:0] state_code,
    input  logic [2:0] band,

    // Settings
    output logic       enable,
    output logic       standby,
    output logic       manual,
    output logic       drift_enable,
    output logic       output_enable,
    output logic [2:0] override,
    output logic [1:0] wait_select,
    output logic [1:0] lock_select,
    output logic [1:0] loss_select,
    output logic [1:0] wake_select,
    output logic       lost
);
    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] BAND    = 4'h1;
    localparam logic [3:0] STATUS  = 4'h2;
    localparam logic [3:0] DETECT  = 4'h3;

    logic       range_limit;
    logic       no_feedback;
    logic [1:0] restarts;

    // Writable fields
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            standby       <= 1'b0;
            manual        <= 1'b0;
            drift_enable  <= 1'b1;
            output_enable <= 1'b1;
            override      <= 3'd4;
            wait_select   <= 2'd0;
            lock_select   <= 2'd0;
            loss_select   <= 2'd0;
            wake_select   <= 2'd0;
        end else if (reg_we) begin
            case (reg_addr)
                CONTROL: begin
                    enable        <= reg_wdata[0];
                    standby       <= reg_wdata[1];
                    manual        <= reg_wdata[2];
                    drift_enable  <= reg_wdata[3];
                    output_enable <= reg_wdata[4];
                end
                BAND:    override <= reg_wdata[2:0];
                DETECT: begin
                    wait_select <= reg_wdata[1:0];
                    lock_select <= reg_wdata[3:2];
                    loss_select <= reg_wdata[5:4];
                    wake_select <= reg_wdata[7:6];
                end
                default: ;
            endcase
        end
    end

    // Sticky status, cleared by writing one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost        <= 1'b0;
            range_limit <= 1'b0;
            no_feedback <= 1'b0;
            restarts    <= '0;
        end else begin
            if (loss)
                lost <= 1'b1;
            else if (reg_we && reg_addr == STATUS && reg_wdata[1])
                lost <= 1'b0;

            if (range_hit)
                range_limit <= 1'b1;
            else if (search_start || reg_we && reg_addr == STATUS && reg_wdata[3])
                range_limit <= 1'b0;

            if (stalled)
                no_feedback <= 1'b1;
            else if (reg_we && reg_addr == BAND && reg_wdata[7])
                no_feedback <= 1'b0;

            if (restart && restarts != 2'd3)
                restarts <= restarts + 2'd1;
            else if (reg_we && reg_addr == STATUS && reg_wdata[7:6] != 2'd0)
                restarts <= '0;
        end
    end

    // Read port, one cycle after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else begin
            case (reg_addr)
                CONTROL: reg_rdata <= {3'd0, output_enable, drift_enable, manual, standby, enable};
                BAND:    reg_rdata <= {no_feedback, band, 1'b0, override};
                STATUS:  reg_rdata <= {restarts, state_code, range_limit, cal_fail, lost, lock};
                DETECT:  reg_rdata <= {wake_select, loss_select, lock_select, wait_select};
                default: reg_rdata <= '0;
            endcase
        end
    end
endmodule
