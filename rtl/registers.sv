// Host register port on clk_logic.
module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        wr,
    output logic [7:0]  rdata,
    output logic        enable,
    output logic        restart,       // one cycle
    output logic        manual_band,
    output logic        manual_icp,
    output logic [3:0]  manual_code,
    output logic [2:0]  icp_code,
    input  logic [3:0]  band,
    input  logic        locked,
    input  logic        lost,
    input  logic        error,
    input  logic        on_frequency,
    input  logic        busy,
    input  logic [10:0] monitor_count,
    input  logic [3:0]  state
);

    // ADDRESSES
    localparam logic [3:0] CTRL   = 4'h0;
    localparam logic [3:0] BAND   = 4'h1;
    localparam logic [3:0] ICP    = 4'h2;
    localparam logic [3:0] STATUS = 4'h3;
    localparam logic [3:0] MON_LO = 4'h4;
    localparam logic [3:0] MON_HI = 4'h5;
    localparam logic [3:0] STATE  = 4'h6;

    logic [2:0] monitor_high;     // shadow loaded by a read of MON_LO
    logic [7:0] monitor_low;
    logic [2:0] monitor_top;

    assign monitor_low = monitor_count[7:0];
    assign monitor_top = monitor_count[10:8];

    // WRITES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable       <= 1'b1;
            restart      <= 1'b0;
            manual_band  <= 1'b0;
            manual_icp   <= 1'b0;
            manual_code  <= 4'd8;
            icp_code     <= 3'd4;
            monitor_high <= '0;
        end else begin
            restart <= wr && addr == CTRL && wdata[1];
            if (wr) begin
                case (addr)
                    CTRL: begin
                        enable      <= wdata[0];
                        manual_band <= wdata[2];
                        manual_icp  <= wdata[3];
                    end
                    BAND:    manual_code <= wdata[3:0];
                    ICP:     icp_code    <= wdata[2:0];
                    default: ;
                endcase
            end
            if (addr == MON_LO)
                monitor_high <= monitor_top;
        end

    // READS
    always_comb
        case (addr)
            CTRL:    rdata = {4'd0, manual_icp, manual_band, 1'b0, enable};
            BAND:    rdata = {4'd0, band};
            ICP:     rdata = {5'd0, icp_code};
            STATUS:  rdata = {3'd0, busy, on_frequency, error, lost, locked};
            MON_LO:  rdata = monitor_low;
            MON_HI:  rdata = {5'd0, monitor_high};
            STATE:   rdata = {4'd0, state};
            default: rdata = 8'd0;
        endcase

endmodule
