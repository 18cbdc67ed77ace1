// Single-vector wrapper of tx_logic for ngspice d_cosim, PRBS7 on both lanes from reset.
module tx_logic_cosim (
  input  wire [4:0]  din,    // {park_pam, park_nrz, rst_n, clk_word, clk_ser}
  output wire [23:0] dout    // {pam_lsb, pam_msb, nrz}, bit 0 of each byte first
);
  wire [1:0] lanes_on;
  wire [7:0] mode_read;
  wire [2:0] unused_zq_sel;
  wire [3:0] unused_zq_code;
  wire       unused_zq_swap;
  wire       unused_zq_strobe;
  wire       unused_zq_en;
  wire [3:0] unused_code_nrz_up;
  wire [3:0] unused_code_nrz_dn;
  wire [3:0] unused_code_hsd_up;
  wire [3:0] unused_code_hsd_dn;
  wire [3:0] unused_code_lsd_src;
  wire [3:0] unused_code_lsd_snk;
  wire [2:0] unused_load_code;
  wire [2:0] unused_mid_code;
  wire       unused_stack_en;

  // PARK PINS
  // Each park pin clears its lane enable in the mode register, written on the next clk_word edge
  // whenever the mode read back differs.
  // The lane's codes are static bench nets, so calibration is kept off after reset. The lane starts from its
  // settled operating point with the stack tied on, so stack_en has no hold and its rise no wake.
  assign lanes_on = ~din[4:3];

  tx_logic #(.AUTO_CAL(1'b0), .STACK_HOLD(1'b0), .STACK_WAKE(0)) lane_logic (
    .clk_word     (din[1]),
    .clk_ser      (din[0]),
    .rst_n        (din[2]),
    .nrz_word     (16'h0000),
    .pam_word     (32'h0000_0000),
    .reg_addr     (4'd0),
    .reg_wdata    ({6'b000000, lanes_on}),
    .reg_we       (mode_read != {6'b000000, lanes_on}),
    .reg_rdata    (mode_read),
    .zq_sel       (unused_zq_sel),
    .zq_code      (unused_zq_code),
    .zq_swap      (unused_zq_swap),
    .zq_strobe    (unused_zq_strobe),
    .zq_en        (unused_zq_en),
    .zq_out       (1'b0),
    .zq_ready     (1'b0),
    .nrz          (dout[7:0]),
    .pam_msb      (dout[15:8]),
    .pam_lsb      (dout[23:16]),
    .code_nrz_up  (unused_code_nrz_up),
    .code_nrz_dn  (unused_code_nrz_dn),
    .code_hsd_up  (unused_code_hsd_up),
    .code_hsd_dn  (unused_code_hsd_dn),
    .code_lsd_src (unused_code_lsd_src),
    .code_lsd_snk (unused_code_lsd_snk),
    .load_code    (unused_load_code),
    .mid_code     (unused_mid_code),
    .stack_en     (unused_stack_en)
  );
endmodule
