// ----------------------------------------------------------------------------
// stillock_trial.sv    one band trial of the search, timed first flag
// ----------------------------------------------------------------------------
module stillock_trial (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [11:0] settle_cycles,
    input  logic        ref_fast,
    input  logic        fb_fast,
    input  logic        stall,
    output logic        released,
    output logic        done,
    output logic        fast,
    output logic        slow,
    output logic [8:0]  count
);
    // Flags of the cycles before the falling-edge enable are still in the
    // synchronisers, so the first FLUSH cycles after release are ignored.
    localparam int FLUSH   = 4;
    localparam int WINDOW  = 256;
    localparam int STALLED = 12;

    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} phase_t;

    phase_t      phase;
    logic [11:0] timer;
    logic        found;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= IDLE;
            timer    <= '0;
            found    <= 1'b0;
            released <= 1'b0;
            done     <= 1'b0;
            fast     <= 1'b0;
            slow     <= 1'b0;
            count    <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                phase    <= IDLE;
                released <= 1'b0;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        phase <= SETTLE;
                        timer <= '0;
                    end

                    // Band settling with the dividers held
                    SETTLE: begin
                        if (timer + 12'd1 >= settle_cycles) begin
                            phase    <= MEASURE;
                            timer    <= '0;
                            found    <= 1'b0;
                            fast     <= 1'b0;
                            slow     <= 1'b0;
                            count    <= 9'(WINDOW);
                            released <= 1'b1;
                        end else
                            timer <= timer + 12'd1;
                    end

                    // First flag, or a stalled divider read as too fast
                    MEASURE: begin
                        timer <= timer + 12'd1;
                        if (stall) begin
                            fast     <= 1'b1;
                            slow     <= 1'b0;
                            count    <= '0;
                            done     <= 1'b1;
                            released <= 1'b0;
                            phase    <= IDLE;
                        end else if (timer >= 12'(FLUSH) && !found && (ref_fast || fb_fast)) begin
                            found <= 1'b1;
                            slow  <= ref_fast;
                            fast  <= !ref_fast;
                            count <= 9'(timer - 12'(FLUSH));
                        end else if ((found && timer >= 12'(STALLED)) || timer == 12'(FLUSH + WINDOW)) begin
                            done     <= 1'b1;
                            released <= 1'b0;
                            phase    <= IDLE;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end
endmodule
