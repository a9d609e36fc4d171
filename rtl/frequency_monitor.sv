// Feedback frequency over 4096 reference cycles, repeated while the search is not using the counter.
module frequency_monitor #(
    parameter int WINDOW    = 1024,    // logic cycles
    parameter int TARGET    = 1024,    // counts at 6.000 GHz
    parameter int TOLERANCE = 2        // counts, 0.1 % each
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        allowed,       // low while the band search owns the counter
    output logic        window,
    input  logic        ready,
    input  logic        dead,
    input  logic [10:0] result,
    output logic [10:0] count,
    output logic        on_frequency,
    output logic        lost_count     // one cycle, this monitor's count did not come back
);

    // The cadence is fixed at WINDOW + 16 cycles, so the window does not lock its phase to clk_fb4
    // through the handshake. A window cut short by the search is dropped, and the next one opens
    // after a full gap, so the counter always sees the window fall.
    localparam int PERIOD = WINDOW + 16;

    logic [10:0] timer;
    logic        pending;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer   <= 11'(WINDOW);
            window  <= 1'b0;
            pending <= 1'b0;
        end else if (!allowed) begin
            timer   <= 11'(WINDOW);
            window  <= 1'b0;
            pending <= 1'b0;
        end else begin
            timer  <= timer == 11'(PERIOD - 1) ? '0 : timer + 1'b1;
            window <= timer < 11'(WINDOW - 1) || timer == 11'(PERIOD - 1);
            if (window && timer == 11'(WINDOW - 1))
                pending <= 1'b1;
            else if (ready)
                pending <= 1'b0;
        end

    // RESULT
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count        <= '0;
            on_frequency <= 1'b0;
            lost_count   <= 1'b0;
        end else begin
            lost_count <= pending && ready && dead;
            if (pending && ready) begin
                count        <= result;
                on_frequency <= !dead
                             && result >= 11'(TARGET - TOLERANCE)
                             && result <= 11'(TARGET + TOLERANCE);
            end
        end

endmodule
