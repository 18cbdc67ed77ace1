`timescale 1ns / 1ps

module tb_reset;
  localparam int RUNS = 8;
  localparam int OUTPUT_BITS = 73;
  localparam int STACK_HOLD_WORDS = 8;   // clk_word edges after the word domain's release with stack_en low

  logic        clk_ser = 1'b0;
  logic        clk_word = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] nrz_word = '0;
  logic [31:0] pam_word = '0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic        zq_out = 1'b0;
  logic        zq_ready = 1'b0;

  logic [7:0]  reg_rdata;
  logic [2:0]  zq_sel;
  logic [3:0]  zq_code;
  logic        zq_swap;
  logic        zq_strobe;
  logic        zq_en;
  logic [7:0]  nrz;
  logic [7:0]  pam_msb;
  logic [7:0]  pam_lsb;
  logic [3:0]  code_nrz_up;
  logic [3:0]  code_nrz_dn;
  logic [3:0]  code_hsd_up;
  logic [3:0]  code_hsd_dn;
  logic [3:0]  code_lsd_src;
  logic [3:0]  code_lsd_snk;
  logic [2:0]  load_code;
  logic [2:0]  mid_code;
  logic        stack_en;

  tx_logic dut (
    .clk_word     (clk_word),
    .clk_ser      (clk_ser),
    .rst_n        (rst_n),
    .nrz_word     (nrz_word),
    .pam_word     (pam_word),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .zq_sel       (zq_sel),
    .zq_code      (zq_code),
    .zq_swap      (zq_swap),
    .zq_strobe    (zq_strobe),
    .zq_en        (zq_en),
    .zq_out       (zq_out),
    .zq_ready     (zq_ready),
    .nrz          (nrz),
    .pam_msb      (pam_msb),
    .pam_lsb      (pam_lsb),
    .code_nrz_up  (code_nrz_up),
    .code_nrz_dn  (code_nrz_dn),
    .code_hsd_up  (code_hsd_up),
    .code_hsd_dn  (code_hsd_dn),
    .code_lsd_src (code_lsd_src),
    .code_lsd_snk (code_lsd_snk),
    .load_code    (load_code),
    .mid_code     (mid_code),
    .stack_en     (stack_en)
  );

  logic [OUTPUT_BITS-1:0] outputs;

  assign outputs = {reg_rdata, zq_sel, zq_code, zq_swap, zq_strobe, zq_en, nrz, pam_msb, pam_lsb,
                    code_nrz_up, code_nrz_dn, code_hsd_up, code_hsd_dn, code_lsd_src, code_lsd_snk,
                    load_code, mid_code, stack_en};

  // CLOCKS
  always #2 clk_ser = ~clk_ser;

  initial begin
    #4;
    forever begin
      clk_word = 1'b1;
      #4 clk_word = 1'b0;
      #4;
    end
  end

  // RANDOM INPUTS
  // The port and the words move after every clk_word edge, and the comparator lines at any time.
  int seed = 1;

  initial
    void'($urandom(seed));

  always @(posedge clk_word) begin
    #0.5;
    nrz_word = 16'($urandom);
    pam_word = $urandom;
    reg_addr = 4'($urandom);
    reg_wdata = 8'($urandom);
    reg_we = ($urandom % 4) == 0;
  end

  always begin
    #($urandom % 7000 * 0.001 + 0.3);
    zq_out = 1'($urandom);
    #($urandom % 7000 * 0.001 + 0.3);
    zq_ready = 1'($urandom);
  end

  // UNKNOWN OUTPUTS
  // Each output bit counts once, however often it is unknown after a release.
  logic [OUTPUT_BITS-1:0] unknown = '0;
  bit watching = 1'b0;

  always @(negedge clk_ser or posedge clk_ser)
    if (watching)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown[i] = 1'b1;

  // STACK ENABLE
  // stack_en must be low at every clk_ser edge in reset, and on the first STACK_HOLD_WORDS clk_word edges after
  // the word domain's release, whatever the port writes.
  bit resetting = 1'b0;
  int released_edges = 0;
  int stack_early = 0;

  always @(negedge clk_ser or posedge clk_ser)
    if (resetting && stack_en !== 1'b0)
      stack_early++;

  always @(posedge clk_word) begin
    #0.5;
    released_edges = dut.rst_control_n === 1'b1 ? released_edges + 1 : 0;
    if (released_edges >= 1 && released_edges <= STACK_HOLD_WORDS && stack_en !== 1'b0)
      stack_early++;
  end

  initial begin
    int count;

    // Inputs move for a while before the first reset, with every flop still unknown.
    repeat (10) @(posedge clk_word);

    for (int run = 0; run < RUNS; run++) begin
      watching = 1'b0;
      #($urandom % 8000 * 0.001);
      rst_n = 1'b0;
      #0.1 resetting = 1'b1;
      repeat (3 + $urandom % 8) @(posedge clk_word);
      #($urandom % 8000 * 0.001);
      resetting = 1'b0;
      rst_n = 1'b1;
      watching = 1'b1;
      repeat (400 + $urandom % 400) @(posedge clk_word);
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      count += unknown[i];
    if (count > 0)
      $display("unknown output bits %b", unknown);
    $display("unknown_outputs = %0d", count);
    $display("stack_on_early = %0d", stack_early);
    $finish_and_return(count > 0 || stack_early > 0);
  end
endmodule
