// Single-vector wrapper of the register block and the calibration sequencer for ngspice d_cosim.
module zq_cosim (
  input  wire [7:0]  din,    // {reg_addr, zq_ready, zq_out, rst_n, clk_word}
  output wire [18:0] dout    // {done, reg_rdata, zq_en, zq_strobe, zq_swap, zq_code, zq_sel}
);
  wire [5:0][3:0] codes;
  wire [5:0][3:0] cal_codes;
  wire [5:0]      cal_end;
  wire [5:0]      unused_mode;
  wire [2:0]      unused_load_code;
  wire [2:0]      unused_mid_code;
  wire            cal_start;
  wire            cal_write;
  wire            cal_busy;
  wire            cal_done;
  wire            cal_ref_low;
  wire            cal_ref_high;
  wire            cal_timeout;
  wire            unused_stack_en;

  regs registers (
    .clk          (din[0]),
    .rst_n        (din[1]),
    .reg_addr     (din[7:4]),
    .reg_wdata    (8'd0),
    .reg_we       (1'b0),
    .reg_rdata    (dout[17:10]),
    .nrz_en       (unused_mode[0]),
    .pam_en       (unused_mode[1]),
    .nrz_user     (unused_mode[2]),
    .pam_user     (unused_mode[3]),
    .nrz_prbs31   (unused_mode[4]),
    .pam_prbs31   (unused_mode[5]),
    .stack_en     (unused_stack_en),
    .load_code    (unused_load_code),
    .mid_code     (unused_mid_code),
    .codes        (codes),
    .cal_start    (cal_start),
    .cal_busy     (cal_busy),
    .cal_done     (cal_done),
    .cal_ref_low  (cal_ref_low),
    .cal_ref_high (cal_ref_high),
    .cal_timeout  (cal_timeout),
    .cal_end      (cal_end),
    .cal_write    (cal_write),
    .cal_codes    (cal_codes)
  );

  zq_seq sequencer (
    .clk         (din[0]),
    .rst_n       (din[1]),
    .start       (cal_start),
    .codes_in    (codes),
    .zq_sel      (dout[2:0]),
    .zq_code     (dout[6:3]),
    .zq_swap     (dout[7]),
    .zq_strobe   (dout[8]),
    .zq_en       (dout[9]),
    .zq_out      (din[2]),
    .zq_ready    (din[3]),
    .codes_write (cal_write),
    .codes_out   (cal_codes),
    .busy        (cal_busy),
    .done        (cal_done),
    .ref_low     (cal_ref_low),
    .ref_high    (cal_ref_high),
    .timeout     (cal_timeout),
    .zq_end      (cal_end)
  );

  // done stops the bench, which then reads the codes and status through the register port
  assign dout[18] = cal_done;
endmodule
