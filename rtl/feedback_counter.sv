// Counts clk_fb4 over a window set in the clk_logic domain, with a handshake that cannot stall.
module feedback_counter #(
    parameter int WIDTH   = 11,
    parameter int TIMEOUT = 8      // logic cycles from window close to a forced zero
) (
    input  logic             clk_logic,
    input  logic             rst_n,
    input  logic             clk_fb4,
    input  logic             fb_rst_n,
    input  logic             window,    // from a flop, high for the counting time
    output logic             ready,     // one cycle, count valid
    output logic             dead,      // with ready, the handshake did not return
    output logic [WIDTH-1:0] count
);

    // FEEDBACK DOMAIN
    logic             window_fb;
    logic             window_fb_last;
    logic [WIDTH-1:0] fb_count;
    logic             done_toggle;

    synchronizer #(.WIDTH(1)) window_sync (
        .clk(clk_fb4), .rst_n(fb_rst_n), .d(window), .q(window_fb)
    );

    always_ff @(posedge clk_fb4 or negedge fb_rst_n)
        if (!fb_rst_n) begin
            window_fb_last <= 1'b0;
            fb_count       <= '0;
            done_toggle    <= 1'b0;
        end else begin
            window_fb_last <= window_fb;
            if (window_fb && !window_fb_last)
                fb_count <= 1;
            else if (window_fb && fb_count != '1)
                fb_count <= fb_count + 1'b1;
            if (!window_fb && window_fb_last)
                done_toggle <= ~done_toggle;
        end

    // LOGIC DOMAIN
    logic       done_sync;
    logic       done_last;
    logic       window_last;
    logic       waiting;
    logic [2:0] wait_count;

    synchronizer #(.WIDTH(1)) done_sync_stage (
        .clk(clk_logic), .rst_n(rst_n), .d(done_toggle), .q(done_sync)
    );

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            done_last   <= 1'b0;
            window_last <= 1'b0;
            waiting     <= 1'b0;
            wait_count  <= '0;
            ready       <= 1'b0;
            dead        <= 1'b0;
        end else begin
            done_last   <= done_sync;
            window_last <= window;
            ready       <= 1'b0;
            if (window_last && !window) begin
                waiting    <= 1'b1;
                wait_count <= 3'd1;
            end else if (waiting) begin
                if (done_sync != done_last) begin
                    waiting <= 1'b0;
                    ready   <= 1'b1;
                    dead    <= 1'b0;
                end else if (wait_count == 3'(TIMEOUT - 1)) begin
                    waiting <= 1'b0;
                    ready   <= 1'b1;
                    dead    <= 1'b1;
                end else begin
                    wait_count <= wait_count + 1'b1;
                end
            end
        end

    // fb_count holds still from the toggle until the window opens again, at least 8 cycles after
    // ready, so it is read here as a quasi-static bus without a register of its own.
    assign count = dead ? '0 : fb_count;

endmodule
