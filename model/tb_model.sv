// Calibrates on the model, then restarts the logic at the codes found and records both lanes' far ends under PRBS7.
`timescale 1ps/1fs

module tb_model;
  localparam int RECORDED_UI = 560;

  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;
  logic        clk_word;
  real         nrz_far, pam_far, pam_threshold;
  logic        sample_strobe;
  int          assertion_failures;
  real         zq_ohm = 200.0;
  int          words;
  logic [3:0]  held_nrz_up, held_nrz_dn, held_hsd_up, held_hsd_dn, held_lsd_src, held_lsd_snk;

  // Bench lane ties stack_en high, so this logic has neither the stack's hold nor its wake.
  tx_model #(.STACK_HOLD(1'b0), .STACK_WAKE(0)) model (
    .rst_n, .nrz_word(16'h0), .pam_word(32'h0), .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .clk_word,
    .zq_ohm, .comparator_fault(2'd0), .nrz_far, .pam_far, .sample_strobe, .pam_threshold, .assertion_failures
  );

  task automatic show(input string name, input logic [3:0] address);
    reg_addr = address;
    #1 $display("%0s = %0d", name, reg_rdata);
  endtask

  initial begin
    #20000 rst_n = 1'b1;

    // CALIBRATION AFTER RESET
    reg_addr = 4'd10;
    words = 0;
    #1;
    while (!reg_rdata[0] && words < 8192) begin
      @(posedge clk_word);
      #100;
      words++;
    end
    $display("calibration_words = %0d", words);
    show("zq_status", 4'd10);
    show("zq_end", 4'd11);
    show("code_nrz_up", 4'd3);
    show("code_nrz_dn", 4'd4);
    show("code_hsd_up", 4'd5);
    show("code_hsd_dn", 4'd6);
    show("code_lsd_src", 4'd7);
    show("code_lsd_snk", 4'd8);

    // PRBS7 ON BOTH LANES, STARTED AS BENCH LANE STARTS THEM
    // Bench lane ties the stack's codes and starts the logic from reset without calibration, so its far end
    // leaves a long run of the reset symbol a few UI before its window. The calibrated codes are held and the
    // calibration after reset is turned off while the logic restarts.
    force model.logic_top.registers.auto_cal = 1'b0;
    held_nrz_up = model.code_nrz_up;
    force model.code_nrz_up = held_nrz_up;
    held_nrz_dn = model.code_nrz_dn;
    force model.code_nrz_dn = held_nrz_dn;
    held_hsd_up = model.code_hsd_up;
    force model.code_hsd_up = held_hsd_up;
    held_hsd_dn = model.code_hsd_dn;
    force model.code_hsd_dn = held_hsd_dn;
    held_lsd_src = model.code_lsd_src;
    force model.code_lsd_src = held_lsd_src;
    held_lsd_snk = model.code_lsd_snk;
    force model.code_lsd_snk = held_lsd_snk;
    rst_n = 1'b0;
    #20000;
    model.wave_start = $realtime * 1e-12;
    rst_n = 1'b1;
    #(RECORDED_UI * 500);
    $display("wave_start_s = %.6e", model.wave_start);
    $display("assertion_failures = %0d", assertion_failures);
    $finish;
  end
endmodule
