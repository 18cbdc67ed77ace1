// Single-vector wrapper of tx_logic for ngspice d_cosim, PRBS7 on both lanes.
module tx_logic_cosim (
  input  wire [4:0]  din,    // {park_pam, park_nrz, rst_n, clk_word, clk_ser}
  output wire [23:0] dout    // {pam_lsb, pam_msb, nrz}, bit 0 of each byte first
);
  tx_logic lane_logic (
    .clk_word   (din[1]),
    .clk_ser    (din[0]),
    .rst_n      (din[2]),
    .prbs31_nrz (1'b0),
    .prbs31_pam (1'b0),
    .park_nrz   (din[3]),
    .park_pam   (din[4]),
    .nrz        (dout[7:0]),
    .pam_msb    (dout[15:8]),
    .pam_lsb    (dout[23:16])
  );
endmodule
