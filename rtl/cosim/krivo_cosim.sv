// krivo_logic behind one input and one output vector, for d_cosim under Verilator.
module krivo_cosim (
    input  logic [16:0] din,
    output logic [22:0] dout
);

    krivo_logic core (
        .clk_logic (din[0]),
        .clk_fb4   (din[1]),
        .rst_n     (din[2]),
        .wide      (din[3]),
        .addr      (din[7:4]),
        .wdata     (din[15:8]),
        .wr        (din[16]),
        .rdata     (dout[7:0]),
        .bias_en   (dout[8]),
        .band      (dout[12:9]),
        .icp       (dout[15:13]),
        .hold      (dout[16]),
        .cp_en     (dout[17]),
        .pfd_rst   (dout[18]),
        .wide_clr  (dout[19]),
        .locked    (dout[20]),
        .lost      (dout[21]),
        .error     (dout[22])
    );

endmodule
