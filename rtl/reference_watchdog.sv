// Raises lost from the feedback clock when clk_logic stops.
module reference_watchdog #(
    parameter int LIMIT = 16     // feedback cycles with no change seen
) (
    input  logic clk_logic,
    input  logic rst_n,
    input  logic clk_fb4,
    input  logic fb_rst_n,
    input  logic armed,          // from a clk_logic flop
    output logic stopped         // clk_fb4 domain, held while armed
);

    // clk_logic is seen through the top bit of a 2-bit counter, a square wave of four cycles. At
    // lock clk_fb4 has the same frequency, and its capture can land on either side of a clk_logic
    // edge. A toggle of every cycle, captured after one edge and before the next, reads the same
    // value on every cycle. The four-cycle wave still changes at least every second capture.
    logic [1:0] divider;
    logic       toggle;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n)
            divider <= '0;
        else
            divider <= divider + 1'b1;

    assign toggle = divider[1];

    logic       armed_fb;
    logic       toggle_fb;
    logic       toggle_last;
    logic [4:0] quiet;

    synchronizer #(.WIDTH(2)) sync (
        .clk(clk_fb4), .rst_n(fb_rst_n), .d({armed, toggle}), .q({armed_fb, toggle_fb})
    );

    always_ff @(posedge clk_fb4 or negedge fb_rst_n)
        if (!fb_rst_n) begin
            toggle_last <= 1'b0;
            quiet       <= '0;
            stopped     <= 1'b0;
        end else begin
            toggle_last <= toggle_fb;
            if (!armed_fb) begin
                quiet   <= '0;
                stopped <= 1'b0;
            end else if (toggle_fb != toggle_last) begin
                quiet <= '0;
            end else if (quiet == 5'(LIMIT - 1)) begin
                stopped <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end

endmodule
