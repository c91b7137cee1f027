// ----------------------------------------------------------------------------
// stillock_trial.sv    one band trial: first flag and feedback count
// ----------------------------------------------------------------------------
module stillock_trial (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        counted,
    input  logic [11:0] settle_cycles,
    input  logic        ref_fast,
    input  logic        fb_fast,
    input  logic        stall,
    input  logic        fb_half,
    output logic        released,
    output logic        done,
    output logic        fast,
    output logic        slow,
    output logic [8:0]  count,
    output logic [9:0]  frequency
);
    // Flags of the cycles before the falling-edge enable are still in the
    // synchronisers, so the first FLUSH cycles after release are ignored.
    localparam int FLUSH   = 4;
    localparam int WINDOW  = 256;
    localparam int STALLED = 12;

    // A live fb_half toggles within 9 reference cycles, or stall is set, so
    // both halves of the count have stopped 36 cycles after the gate falls.
    localparam int HOLD    = 48;

    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} phase_t;

    phase_t      phase;
    logic [11:0] timer;
    logic        found;
    logic        counting;
    logic        gate;
    logic [9:0]  edges;

    // Feedback count
    stillock_fcount fcount (
        .rst_n   (rst_n),
        .fb_half (fb_half),
        .gate    (gate),
        .count   (edges)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            timer     <= '0;
            found     <= 1'b0;
            counting  <= 1'b0;
            gate      <= 1'b0;
            released  <= 1'b0;
            done      <= 1'b0;
            fast      <= 1'b0;
            slow      <= 1'b0;
            count     <= '0;
            frequency <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                phase    <= IDLE;
                released <= 1'b0;
                gate     <= 1'b0;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        phase    <= SETTLE;
                        timer    <= '0;
                        counting <= counted;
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

                    // First flag and, when counted, the feedback edges of
                    // WINDOW cycles. A stalled divider reads as too fast.
                    MEASURE: begin
                        timer <= timer + 12'd1;
                        if (timer == 12'(FLUSH))
                            gate <= counting;
                        else if (timer == 12'(FLUSH + WINDOW))
                            gate <= 1'b0;

                        if (stall) begin
                            fast      <= 1'b1;
                            slow      <= 1'b0;
                            count     <= '0;
                            frequency <= '1;
                            gate      <= 1'b0;
                            done      <= 1'b1;
                            released  <= 1'b0;
                            phase     <= IDLE;
                        end else if (timer >= 12'(FLUSH) && timer <= 12'(FLUSH + WINDOW) && !found
                                     && (ref_fast || fb_fast)) begin
                            found <= 1'b1;
                            slow  <= ref_fast;
                            fast  <= !ref_fast;
                            count <= 9'(timer - 12'(FLUSH));
                        end else if (counting ? timer == 12'(FLUSH + WINDOW + HOLD)
                                              : (found && timer >= 12'(STALLED)) || timer == 12'(FLUSH + WINDOW)) begin
                            frequency <= counting ? edges : '0;
                            done      <= 1'b1;
                            released  <= 1'b0;
                            phase     <= IDLE;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end
endmodule
