// Word-clock logic of both lanes, with data sources, gearboxes, registers and impedance calibration.
module tx_logic #(
  parameter logic [30:0] SEED_NRZ        = '1,
  parameter logic [30:0] SEED_PAM        = '1,
  parameter bit          AUTO_CAL        = 1'b1,   // reset value of zq_ctrl.auto
  parameter bit          STACK_HOLD      = 1'b1,   // stack_en low through reset and 8 word clocks after it
  parameter int          STACK_WAKE      = 256,    // word clocks parked after each rise of stack_en
  parameter int          WAKE_CYCLES     = 256,
  parameter int          SETTLE_CYCLES   = 4,
  parameter int          STEP_TIMEOUT    = 16,
  parameter int          OVERALL_TIMEOUT = 4096
) (
  input  logic        clk_word,       // 125 MHz
  input  logic        clk_ser,        // 250 MHz, rises 2 ns before clk_word
  input  logic        rst_n,

  input  logic [15:0] nrz_word,
  input  logic [31:0] pam_word,       // symbol k is (bit 2k, bit 2k+1)

  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  output logic [2:0]  zq_sel,
  output logic [3:0]  zq_code,
  output logic        zq_swap,
  output logic        zq_strobe,
  output logic        zq_en,
  input  logic        zq_out,
  input  logic        zq_ready,

  output logic [7:0]  nrz,
  output logic [7:0]  pam_msb,
  output logic [7:0]  pam_lsb,

  output logic [3:0]  code_nrz_up,
  output logic [3:0]  code_nrz_dn,
  output logic [3:0]  code_hsd_up,
  output logic [3:0]  code_hsd_dn,
  output logic [3:0]  code_lsd_src,
  output logic [3:0]  code_lsd_snk,
  output logic [2:0]  load_code,
  output logic [2:0]  mid_code,
  output logic        stack_en
);
  localparam int WAKE_WIDTH = $clog2(STACK_WAKE + 2);

  logic [1:0]      rst_ser_sync;
  logic            rst_ser_n;
  logic            rst_word_n;
  logic            rst_control_n;
  logic            ser_running;
  logic            ser_phase;
  logic            word_seen;
  logic            word_started;
  logic            park_nrz;
  logic            park_pam;
  logic [WAKE_WIDTH-1:0] wake_left;
  logic            waking;

  logic            nrz_en;
  logic            pam_en;
  logic            nrz_user;
  logic            pam_user;
  logic            nrz_prbs31;
  logic            pam_prbs31;
  logic [5:0][3:0] codes;

  logic            cal_start;
  logic            cal_busy;
  logic            cal_done;
  logic            cal_ref_low;
  logic            cal_ref_high;
  logic            cal_timeout;
  logic [5:0]      cal_end;
  logic            cal_write;
  logic [5:0][3:0] cal_codes;

  logic [15:0]     nrz_prbs_word;
  logic [31:0]     pam_prbs_word;
  logic [15:0]     nrz_user_word;
  logic [31:0]     pam_user_word;
  logic [15:0]     pam_symbols;

  // RESET RELEASE
  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n)
      rst_ser_sync <= '0;
    else
      rst_ser_sync <= {rst_ser_sync[0], 1'b1};
  end

  assign rst_ser_n = rst_ser_sync[1];

  // A copy of the synchroniser's last stage, which the word domain samples as data.
  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n)
      ser_running <= 1'b0;
    else
      ser_running <= rst_ser_sync[0];
  end

  // WORD PHASE
  // clk_word samples ser_phase, a toggle on clk_ser, to find the clk_ser edges that lead a clk_word edge by 2 ns,
  // so that sample is a 2 ns path from clk_ser into clk_word. word_seen and word_started have no reset, because
  // reset recovery could cost them a clk_word edge, and both hold their value from the first clk_word edge after
  // release.
  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n)
      ser_phase <= 1'b0;
    else
      ser_phase <= ~ser_phase;
  end

  always_ff @(posedge clk_word) begin
    word_seen    <= ser_phase;
    word_started <= ser_running;
  end

  // WORD DOMAIN RELEASE
  // The word domain is released on the first clk_ser edge after word_started with ser_phase equal to word_seen,
  // which leads a clk_word edge by 6 ns, so the release is a 6 ns path into clk_word and the gearboxes take the
  // word held through reset on the next clk_ser edge. A late word_started only holds the release off, and a late
  // word_seen keeps its old value, which never equals ser_phase on the next edge, so either moves the release by
  // one word. The registers and the sequencer take the twin as an asynchronous reset, so their outputs to the
  // analog side are defined before the clocks run.
  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n) begin
      rst_word_n    <= 1'b0;
      rst_control_n <= 1'b0;
    end else if (word_started && ser_phase == word_seen) begin
      rst_word_n    <= 1'b1;
      rst_control_n <= 1'b1;
    end
  end

  // REGISTERS
  regs #(.AUTO_CAL(AUTO_CAL), .STACK_HOLD(STACK_HOLD)) registers (
    .clk          (clk_word),
    .rst_n        (rst_control_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .nrz_en       (nrz_en),
    .pam_en       (pam_en),
    .nrz_user     (nrz_user),
    .pam_user     (pam_user),
    .nrz_prbs31   (nrz_prbs31),
    .pam_prbs31   (pam_prbs31),
    .stack_en     (stack_en),
    .load_code    (load_code),
    .mid_code     (mid_code),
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

  assign {code_lsd_snk, code_lsd_src, code_hsd_dn, code_hsd_up, code_nrz_dn, code_nrz_up} = codes;

  // CALIBRATION
  zq_seq #(
    .WAKE_CYCLES     (WAKE_CYCLES),
    .SETTLE_CYCLES   (SETTLE_CYCLES),
    .STEP_TIMEOUT    (STEP_TIMEOUT),
    .OVERALL_TIMEOUT (OVERALL_TIMEOUT)
  ) sequencer (
    .clk         (clk_word),
    .rst_n       (rst_control_n),
    .start       (cal_start),
    .codes_in    (codes),
    .zq_sel      (zq_sel),
    .zq_code     (zq_code),
    .zq_swap     (zq_swap),
    .zq_strobe   (zq_strobe),
    .zq_en       (zq_en),
    .zq_out      (zq_out),
    .zq_ready    (zq_ready),
    .codes_write (cal_write),
    .codes_out   (cal_codes),
    .busy        (cal_busy),
    .done        (cal_done),
    .ref_low     (cal_ref_low),
    .ref_high    (cal_ref_high),
    .timeout     (cal_timeout),
    .zq_end      (cal_end)
  );

  // STACK WAKE
  // Both lanes park for STACK_WAKE words from each rise of stack_en, while VR1 and VR2 take up their load. The
  // count reloads while stack_en is low, so the word taken 6 ns after the rise is already parked. waking is a
  // register of its own, so the park request keeps the count's borrow chain off the 6 ns path into the gearboxes.
  always_ff @(posedge clk_word or negedge rst_control_n) begin
    if (!rst_control_n) begin
      wake_left <= WAKE_WIDTH'(STACK_WAKE);
      waking    <= STACK_WAKE != 0;
    end else if (!stack_en) begin
      wake_left <= WAKE_WIDTH'(STACK_WAKE);
      waking    <= STACK_WAKE != 0;
    end else if (wake_left != '0) begin
      wake_left <= wake_left - 1'b1;
      waking    <= wake_left != WAKE_WIDTH'(1);
    end
  end

  // PARK
  // The requests are gates of clk_word registers, taken by the gearboxes with each word, 6 ns after their edge.
  assign park_nrz = !nrz_en || cal_busy || waking;
  assign park_pam = !pam_en || cal_busy || waking;

  // USER WORDS
  // Registered like the PRBS words, so both sources reach the gearbox with the same latency.
  always_ff @(posedge clk_word) begin
    if (!rst_word_n) begin
      nrz_user_word <= '0;
      pam_user_word <= '0;
    end else begin
      nrz_user_word <= nrz_word;
      pam_user_word <= pam_word;
    end
  end

  // NRZ LANE
  prbs_gen #(.SYMBOLS(16), .BITS(1), .SEED(SEED_NRZ)) nrz_prbs (
    .clk    (clk_word),
    .rst_n  (rst_word_n),
    .prbs31 (nrz_prbs31),
    .word   (nrz_prbs_word)
  );

  gearbox #(.BITS(1), .PARK_SYMBOL(1'b1)) nrz_gearbox (
    .clk_ser    (clk_ser),
    .rst_ser_n  (rst_ser_n),
    .run        (rst_word_n),
    .word       (nrz_user ? nrz_user_word : nrz_prbs_word),
    .park       (park_nrz),
    .symbols    (nrz)
  );

  // PAM4 LANE
  // Symbol k is (msb, lsb) = (bit 2k, bit 2k+1), so the park symbol +3 (msb 1, lsb 0) is 2'b01.
  prbs_gen #(.SYMBOLS(16), .BITS(2), .SEED(SEED_PAM)) pam_prbs (
    .clk    (clk_word),
    .rst_n  (rst_word_n),
    .prbs31 (pam_prbs31),
    .word   (pam_prbs_word)
  );

  gearbox #(.BITS(2), .PARK_SYMBOL(2'b01)) pam_gearbox (
    .clk_ser    (clk_ser),
    .rst_ser_n  (rst_ser_n),
    .run        (rst_word_n),
    .word       (pam_user ? pam_user_word : pam_prbs_word),
    .park       (park_pam),
    .symbols    (pam_symbols)
  );

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      pam_msb[k] = pam_symbols[2*k];
      pam_lsb[k] = pam_symbols[2*k+1];
    end
  end
endmodule
