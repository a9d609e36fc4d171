// Lock and loss of lock from the phase-window flag and the feedback count against clk_logic.
module lock_detector #(
    parameter int WIDTH  = 8,
    parameter int WINDOW = 64
) (
    input  logic clk_logic,
    input  logic rst_n,
    input  logic clk_fb4,
    input  logic fb_rst_n,
    input  logic wide,         // asynchronous flag from the detector
    output logic wide_clr,
    input  logic run,          // loop closed, both counters running
    input  logic detect,       // judge windows
    output logic window_end,
    output logic locked,
    output logic loss
);

    // FEEDBACK COUNT
    logic             run_fb;
    logic [WIDTH-1:0] fb_gray;
    logic [WIDTH-1:0] fb_gray_sync;

    synchronizer #(.WIDTH(1)) run_sync (
        .clk(clk_fb4), .rst_n(fb_rst_n), .d(run), .q(run_fb)
    );

    gray_counter #(.WIDTH(WIDTH)) feedback_count (
        .clk(clk_fb4), .rst_n(fb_rst_n), .run(run_fb), .gray(fb_gray)
    );

    synchronizer #(.WIDTH(WIDTH)) gray_sync (
        .clk(clk_logic), .rst_n(rst_n), .d(fb_gray), .q(fb_gray_sync)
    );

    // COUNT DIFFERENCE
    logic [WIDTH-1:0] fb_count;
    logic [WIDTH-1:0] logic_count;
    logic [WIDTH-1:0] difference;

    for (genvar i = 0; i < WIDTH; i++) begin : decode
        assign fb_count[i] = ^(fb_gray_sync >> i);
    end

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n)
            logic_count <= '0;
        else if (!run)
            logic_count <= '0;
        else
            logic_count <= logic_count + 1'b1;

    assign difference = fb_count - logic_count;

    // WIDE FLAG
    // The flag is cleared by a one-cycle wide_clr, and the synchroniser shows stale values for the
    // three cycles that follow it, so those cycles count neither as wide nor as clean.
    logic       wide_sync;
    logic [1:0] clear_age;
    logic       wide_valid;
    logic       wide_event;
    logic       clean_event;

    synchronizer #(.WIDTH(1)) wide_sync_stage (
        .clk(clk_logic), .rst_n(rst_n), .d(wide), .q(wide_sync)
    );

    assign wide_valid  = !wide_clr && clear_age == 2'b00;
    assign wide_event  = wide_valid && wide_sync;
    assign clean_event = wide_valid && !wide_sync;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            wide_clr  <= 1'b0;
            clear_age <= 2'b00;
        end else begin
            wide_clr  <= wide_event;
            clear_age <= {clear_age[0], wide_clr};
        end

    // WINDOWS
    // The difference is followed against its value at the start of the span. Within one value
    // either way the span is steady unless it has gone both ways, so three flags replace a
    // minimum and maximum.
    localparam int TIMER_WIDTH = $clog2(WINDOW);

    logic [TIMER_WIDTH-1:0]  timer;
    logic                    saw_wide;
    logic                    saw_clean;
    logic                    span_fresh;
    logic                    one_good;
    logic [WIDTH-1:0]        base;
    logic signed [WIDTH-1:0] relative;
    logic                    below;       // base - 1 seen
    logic                    above;       // base + 1 seen
    logic                    far;         // two or more from base seen
    logic                    below_next;
    logic                    above_next;
    logic                    far_next;
    logic                    steady;
    logic                    window_wide;
    logic                    window_clean;
    logic                    left_pair;

    assign window_end   = detect && timer == TIMER_WIDTH'(WINDOW - 1);
    assign relative     = difference - base;
    assign below_next   = !span_fresh && (below || relative == -1);
    assign above_next   = !span_fresh && (above || relative == 1);
    assign far_next     = !span_fresh && (far || relative < -1 || relative > 1);
    assign steady       = !far_next && !(below_next && above_next);
    assign window_clean = !saw_wide && !wide_event;
    assign window_wide  = !saw_clean && !clean_event;

    // After lock the base and flags hold the pair of values seen. One value outside the pair is
    // still tolerated, since an edge can land on the capture again. Two values outside is a loss.
    assign left_pair = relative < (below ? -2 : -1) || relative > (above ? 2 : 1);

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            timer      <= '0;
            saw_wide   <= 1'b0;
            saw_clean  <= 1'b0;
            span_fresh <= 1'b1;
            one_good   <= 1'b0;
            base       <= '0;
            below      <= 1'b0;
            above      <= 1'b0;
            far        <= 1'b0;
            locked     <= 1'b0;
            loss       <= 1'b0;
        end else if (!detect) begin
            timer      <= '0;
            saw_wide   <= 1'b0;
            saw_clean  <= 1'b0;
            span_fresh <= 1'b1;
            one_good   <= 1'b0;
            locked     <= 1'b0;
            loss       <= 1'b0;
        end else begin
            timer     <= timer + 1'b1;
            loss      <= 1'b0;
            saw_wide  <= (saw_wide || wide_event) && !window_end;
            saw_clean <= (saw_clean || clean_event) && !window_end;

            if (!locked) begin
                if (span_fresh)
                    base <= difference;
                below      <= below_next;
                above      <= above_next;
                far        <= far_next;
                span_fresh <= 1'b0;

                if (window_end) begin
                    if (window_clean && steady && one_good) begin
                        locked <= 1'b1;
                    end else if (window_clean && steady) begin
                        one_good <= 1'b1;
                    end else begin
                        one_good   <= 1'b0;
                        span_fresh <= 1'b1;
                    end
                end
            end else if (left_pair || (window_end && window_wide)) begin
                locked     <= 1'b0;
                loss       <= 1'b1;
                one_good   <= 1'b0;
                span_fresh <= 1'b1;
            end
        end

endmodule
