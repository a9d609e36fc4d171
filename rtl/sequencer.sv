// Start-up sequence: bias, dynamic bias, band search, loop close and lock detection.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,       // one cycle
    input  logic        manual_band,
    input  logic [3:0]  manual_code,
    output logic        search_window,
    input  logic        count_ready,
    input  logic        count_dead,
    input  logic [10:0] count,
    output logic        run,           // loop closed, lock counters running
    output logic        detect,
    input  logic        window_end,
    input  logic        lock_found,
    input  logic        lock_loss,
    input  logic        monitor_dead,
    output logic [3:0]  state,
    output logic [3:0]  band,
    output logic        bias_en,
    output logic        hold,
    output logic        cp_en,
    output logic        locked,
    output logic        lost,
    output logic        error
);

    // PHASES
    localparam logic [3:0] OFF     = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] DYNBIAS = 4'd2;
    localparam logic [3:0] SEARCH  = 4'd3;
    localparam logic [3:0] EXTRA   = 4'd4;
    localparam logic [3:0] CLOSE   = 4'd5;
    localparam logic [3:0] DETECT  = 4'd6;
    localparam logic [3:0] LOCKED  = 4'd7;
    localparam logic [3:0] LOST    = 4'd8;

    localparam int BIAS_CYCLES    = 64;
    localparam int DYNBIAS_CYCLES = 192;
    localparam int SETTLE_CYCLES  = 16;
    localparam int COUNT_CYCLES   = 256;
    localparam int STEP_CYCLES    = SETTLE_CYCLES + COUNT_CYCLES;
    localparam int CLOSE_CYCLES   = 64;
    localparam int LOCK_WINDOWS   = 16;
    localparam int TARGET         = 256;    // counts at 6.000 GHz
    localparam int TOLERANCE      = 2;

    // DISTANCE FROM TARGET
    // Saturated at 7 counts, which is already far past the error limit.
    logic [10:0] offset;
    logic [2:0]  distance;

    assign offset   = count > 11'(TARGET) ? count - 11'(TARGET) : 11'(TARGET) - count;
    assign distance = offset > 11'd7 ? 3'd7 : offset[2:0];

    logic [8:0]  timer;
    logic [2:0]  step;            // search steps done
    logic        awaiting;        // a count is on its way back
    logic [2:0]  kept_distance;     // last trial that kept its bit, code c
    logic [2:0]  cleared_distance;  // last trial that cleared its bit, code c + 1
    logic [4:0]  windows;

    // RESULT OF A SEARCH STEP
    logic        keep_bit;
    logic [3:0]  step_bit;
    logic [3:0]  code_after;
    logic [2:0]  kept_after;
    logic [2:0]  cleared_after;
    logic        take_upper;
    logic [3:0]  chosen_code;
    logic [2:0]  chosen_distance;
    logic        extra_upper;

    assign keep_bit      = count > 11'(TARGET);
    assign step_bit      = 4'b1000 >> (step - 3'd1);
    assign code_after    = keep_bit ? band : band & ~step_bit;
    assign kept_after    = keep_bit ? distance : kept_distance;
    assign cleared_after = keep_bit ? cleared_distance : distance;

    // Codes c and c + 1 have both been counted unless c is 15. On a tie the lower frequency wins.
    assign take_upper      = code_after != 4'd15 && cleared_after <= kept_after;
    assign chosen_code     = take_upper ? code_after + 4'd1 : code_after;
    assign chosen_distance = take_upper ? cleared_after : kept_after;
    assign extra_upper     = cleared_distance <= distance;

    // DECODED OUTPUTS
    logic loop_closed;

    assign loop_closed = state == CLOSE || state == DETECT || state == LOCKED || state == LOST;
    assign detect      = state == DETECT || state == LOCKED;
    assign run         = cp_en;

    // The enables are registered so that a state change never glitches an analog block.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bias_en <= 1'b0;
            hold    <= 1'b1;
            cp_en   <= 1'b0;
            locked  <= 1'b0;
        end else if (!enable || restart) begin
            bias_en <= enable;
            hold    <= 1'b1;
            cp_en   <= 1'b0;
            locked  <= 1'b0;
        end else begin
            bias_en <= state != OFF;
            hold    <= !loop_closed;
            cp_en   <= loop_closed;
            locked  <= state == LOCKED;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state            <= OFF;
            timer            <= '0;
            step             <= '0;
            awaiting         <= 1'b0;
            kept_distance    <= '0;
            cleared_distance <= '0;
            windows          <= '0;
            band             <= 4'b1000;
            search_window    <= 1'b0;
            error            <= 1'b0;
            lost             <= 1'b0;
        end else if (!enable || restart) begin
            state            <= enable ? BIAS : OFF;
            timer            <= '0;
            step             <= '0;
            awaiting         <= 1'b0;
            kept_distance    <= '0;
            cleared_distance <= '0;
            windows          <= '0;
            band             <= 4'b1000;
            search_window    <= 1'b0;
            error            <= 1'b0;
            lost             <= 1'b0;
        end else begin
            timer <= timer + 1'b1;

            case (state)
                OFF: begin
                    state <= BIAS;
                    timer <= '0;
                end

                BIAS:
                    if (timer == 9'(BIAS_CYCLES - 1)) begin
                        state <= DYNBIAS;
                        timer <= '0;
                    end

                DYNBIAS:
                    if (timer == 9'(DYNBIAS_CYCLES - 1)) begin
                        timer <= '0;
                        if (manual_band) begin
                            state <= CLOSE;
                            band  <= manual_code;
                        end else begin
                            state <= SEARCH;
                            band  <= 4'b1000;
                        end
                    end

                // The next trial code goes out when the count returns, within the first eight
                // settle cycles of the next step, so the search keeps its cadence of 272 cycles.
                SEARCH, EXTRA: begin
                    if (timer == 9'(SETTLE_CYCLES - 1) && !awaiting)
                        search_window <= 1'b1;
                    if (timer == 9'(STEP_CYCLES - 1)) begin
                        search_window <= 1'b0;
                        timer         <= '0;
                        awaiting      <= 1'b1;
                        if (state == SEARCH)
                            step <= step + 1'b1;
                    end

                    if (awaiting && count_ready) begin
                        awaiting <= 1'b0;
                        if (count_dead)
                            error <= 1'b1;

                        if (state == EXTRA) begin
                            state <= CLOSE;
                            band  <= extra_upper ? 4'd1 : 4'd0;
                            if ((extra_upper ? cleared_distance : distance) > 3'(TOLERANCE))
                                error <= 1'b1;
                        end else begin
                            kept_distance    <= kept_after;
                            cleared_distance <= cleared_after;
                            if (step != 3'd4) begin
                                band <= code_after | (step_bit >> 1);
                            end else if (code_after == 4'd0) begin
                                state <= EXTRA;
                                band  <= 4'd0;
                            end else begin
                                state <= CLOSE;
                                band  <= chosen_code;
                                if (chosen_distance > 3'(TOLERANCE))
                                    error <= 1'b1;
                            end
                        end
                    end
                end

                CLOSE:
                    if (timer == 9'(CLOSE_CYCLES - 1)) begin
                        state   <= DETECT;
                        timer   <= '0;
                        windows <= '0;
                    end

                DETECT: begin
                    if (window_end && windows != 5'(LOCK_WINDOWS))
                        windows <= windows + 1'b1;
                    if (lock_found)
                        state <= LOCKED;
                    else if (windows == 5'(LOCK_WINDOWS))
                        error <= 1'b1;
                end

                LOCKED:
                    if (lock_loss || monitor_dead) begin
                        state <= LOST;
                        lost  <= 1'b1;
                    end

                default: ;
            endcase
        end

endmodule
