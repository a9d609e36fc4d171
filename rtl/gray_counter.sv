// Counter kept in Gray code, so its value can leave its clock domain bit by bit.
module gray_counter #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,     // already synchronised to clk
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    for (genvar i = 0; i < WIDTH; i++) begin : decode
        assign binary[i] = ^(gray >> i);
    end

    assign binary_next = binary + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            gray <= '0;
        else if (!run)
            gray <= '0;
        else
            gray <= binary_next ^ (binary_next >> 1);

endmodule
