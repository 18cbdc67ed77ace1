// PRBS sources and gearboxes of the NRZ and PAM4 lanes.
module tx_logic #(
  parameter logic [30:0] SEED_NRZ = '1,
  parameter logic [30:0] SEED_PAM = '1
) (
  input  logic       clk_word,     // 125 MHz
  input  logic       clk_ser,      // 250 MHz, rises 2 ns before clk_word
  input  logic       rst_n,
  input  logic       prbs31_nrz,
  input  logic       prbs31_pam,
  input  logic       park_nrz,     // holds NRZ on 1
  input  logic       park_pam,     // holds PAM4 on +3
  output logic [7:0] nrz,
  output logic [7:0] pam_msb,
  output logic [7:0] pam_lsb
);
  logic [1:0]  rst_ser_sync;
  logic        rst_ser_n;
  logic        rst_word_n;
  logic [1:0]  park_nrz_sync;
  logic [1:0]  park_pam_sync;
  logic [15:0] nrz_word;
  logic [31:0] pam_word;
  logic [15:0] pam_symbols;

  // RESET RELEASE
  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n)
      rst_ser_sync <= '0;
    else
      rst_ser_sync <= {rst_ser_sync[0], 1'b1};
  end

  assign rst_ser_n = rst_ser_sync[1];

  // The word domain is released on the clk_ser edge that takes the first word, so a word edge just
  // before it cannot replace that word. The release is a 2 ns path into clk_word.
  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n)
      rst_word_n <= 1'b0;
    else
      rst_word_n <= 1'b1;
  end

  // PARK SYNCHRONISERS
  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n) begin
      park_nrz_sync <= '0;
      park_pam_sync <= '0;
    end else begin
      park_nrz_sync <= {park_nrz_sync[0], park_nrz};
      park_pam_sync <= {park_pam_sync[0], park_pam};
    end
  end

  // NRZ LANE
  prbs_gen #(.SYMBOLS(16), .BITS(1), .SEED(SEED_NRZ)) nrz_prbs (
    .clk    (clk_word),
    .rst_n  (rst_word_n),
    .prbs31 (prbs31_nrz),
    .word   (nrz_word)
  );

  gearbox #(.BITS(1), .PARK_SYMBOL(1'b1)) nrz_gearbox (
    .clk_word   (clk_word),
    .rst_word_n (rst_word_n),
    .word       (nrz_word),
    .clk_ser    (clk_ser),
    .rst_ser_n  (rst_ser_n),
    .park       (park_nrz_sync[1]),
    .symbols    (nrz)
  );

  // PAM4 LANE
  // Symbol k is (msb, lsb) = (bit 2k, bit 2k+1), so the park symbol +3 (msb 1, lsb 0) is 2'b01.
  prbs_gen #(.SYMBOLS(16), .BITS(2), .SEED(SEED_PAM)) pam_prbs (
    .clk    (clk_word),
    .rst_n  (rst_word_n),
    .prbs31 (prbs31_pam),
    .word   (pam_word)
  );

  gearbox #(.BITS(2), .PARK_SYMBOL(2'b01)) pam_gearbox (
    .clk_word   (clk_word),
    .rst_word_n (rst_word_n),
    .word       (pam_word),
    .clk_ser    (clk_ser),
    .rst_ser_n  (rst_ser_n),
    .park       (park_pam_sync[1]),
    .symbols    (pam_symbols)
  );

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      pam_msb[k] = pam_symbols[2*k];
      pam_lsb[k] = pam_symbols[2*k+1];
    end
  end
endmodule
