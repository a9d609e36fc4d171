// The ports of krivo_logic with error held in a flip-flop that has no reset.
module unreset_flop (
    input  logic       clk_logic,
    input  logic       clk_fb4,
    input  logic       rst_n,
    input  logic       wide,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       wr,
    output logic [7:0] rdata,
    output logic       bias_en,
    output logic [3:0] band,
    output logic [2:0] icp,
    output logic       hold,
    output logic       cp_en,
    output logic       pfd_rst,
    output logic       wide_clr,
    output logic       locked,
    output logic       lost,
    output logic       error
);

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            rdata   <= '0;
            bias_en <= 1'b0;
            band    <= 4'd8;
            icp     <= 3'd4;
        end else begin
            rdata   <= {4'd0, addr};
            bias_en <= 1'b1;
        end

    always_ff @(posedge clk_logic)
        error <= error | wide;

    assign hold     = !bias_en;
    assign cp_en    = bias_en;
    assign pfd_rst  = !bias_en;
    assign wide_clr = 1'b0;
    assign locked   = 1'b0;
    assign lost     = 1'b0;

endmodule
