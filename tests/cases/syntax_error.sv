// A module that does not compile: the always block is never closed.
module syntax_error (
    input  logic clk_logic,
    output logic q
);

    always_ff @(posedge clk_logic begin
        q <= 1'b0;

endmodule
