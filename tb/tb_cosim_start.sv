`timescale 1ns / 1ps

module tb_cosim_start;
  localparam int CYCLES = 80;
  localparam int PARK_EDGE = 2;       // clk_ser edges from a park pin to its first parked cycle, at these pin times

  logic        clk_ser = 1'b0;
  logic        clk_word = 1'b0;
  logic        rst_n = 1'b0;
  logic        park_nrz = 1'b0;
  logic        park_pam = 1'b0;
  logic        release_ser = 1'b0;
  logic        release_word = 1'b0;
  logic        clocks_live = 1'b1;
  logic [23:0] dout;

  int passed = 0;
  int failed = 0;

  tx_logic_cosim dut (
    .din  ({park_pam, park_nrz, rst_n, clk_word & clocks_live | release_word, clk_ser & clocks_live | release_ser}),
    .dout (dout)
  );

  // CLOCKS
  // As the cosimulation benches drive them: clk_ser rises at 2 ns, clk_word 2 ns after it.
  initial begin
    #2;
    forever begin
      clk_ser = 1'b1;
      #2 clk_ser = 1'b0;
      #2;
    end
  end

  initial begin
    #4;
    forever begin
      clk_word = 1'b1;
      #4 clk_word = 1'b0;
      #4;
    end
  end

  // RECORDER
  // Cycle k is launched by the clk_ser edge 2 ns + 4 ns k after the run starts and read 3 ns later.
  logic [23:0] seen [CYCLES];

  task automatic record();
    for (int k = 0; k < CYCLES; k++) begin
      #(k == 0 ? 5.0 : 4.0);
      seen[k] = dout;
    end
  endtask

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // PRBS7 REFERENCE
  bit reference [0:CYCLES*16];

  initial begin
    bit history [0:CYCLES*16+7];
    for (int n = 0; n < 7; n++)
      history[n] = 1'b1;
    for (int n = 0; n <= CYCLES * 16; n++)
      history[n+7] = history[n] ^ history[n+1];
    for (int n = 0; n <= CYCLES * 16; n++)
      reference[n] = history[n+7];
  end

  // RELEASE PULSES
  // As the logic bridge gives them with released=1, in place of both clocks for the first 200 ps: clk_word under
  // reset, rst_n rising at 30 ps, then clk_ser, clk_ser, clk_word and clk_ser.
  task automatic release_pulses();
    clocks_live = 1'b0;
    #0.010 release_word = 1'b1;
    #0.005 release_word = 1'b0;
    #0.015 rst_n = 1'b1;
    #0.010 release_ser = 1'b1;
    #0.005 release_ser = 1'b0;
    #0.005 release_ser = 1'b1;
    #0.005 release_ser = 1'b0;
    #0.005 release_word = 1'b1;
    #0.005 release_word = 1'b0;
    #0.005 release_ser = 1'b1;
    #0.005 release_ser = 1'b0;
    #0.125 clocks_live = 1'b1;
  endtask

  // Release times of the serialiser bench (1 ns, before the first clock edge) and of the cosim bench (10 ns), and
  // the lane bench's release pulses (release_ns 0).
  task automatic run(input real release_ns, input real park_ns, input int last_start);
    int start;
    int park_cycle;
    int errors;

    rst_n = 1'b0;
    park_nrz = 1'b0;
    park_pam = 1'b0;
    fork
      if (release_ns > 0)
        #(release_ns) rst_n = 1'b1;
      else
        release_pulses();
      #(park_ns) {park_nrz, park_pam} = 2'b11;
      record();
    join

    start = -1;
    for (int k = 0; k < CYCLES && start < 0; k++)
      if (seen[k] != '0)
        start = k;

    // The first PRBS7 word has its first one in symbol 6 of both lanes.
    errors = 0;
    park_cycle = int'((park_ns - 2.0) / 4.0) + PARK_EDGE;
    for (int k = start; k >= 0 && k < park_cycle; k++)
      for (int s = 0; s < 8; s++) begin
        errors += seen[k][s] != reference[8*(k-start)+s];
        errors += seen[k][8+s] != reference[16*(k-start)+2*s];
        errors += seen[k][16+s] != reference[16*(k-start)+2*s+1];
      end
    check($sformatf("release %.0f ns: first cycle %0d by edge %0d", release_ns, start, last_start),
          start >= 0 && start <= last_start);
    check($sformatf("release %.0f ns: %0d PRBS7 errors on both lanes", release_ns, errors),
          start >= 0 && errors == 0 && park_cycle - start > 40);

    errors = 0;
    for (int k = park_cycle; k < CYCLES; k++)
      errors += seen[k] != 24'h00ffff;
    check($sformatf("release %.0f ns: parked from clk_ser edge %0d after the pins", release_ns, PARK_EDGE),
          errors == 0 && seen[park_cycle-1] != 24'h00ffff);
    #(8.0 - $realtime % 8.0);
  endtask

  initial begin
    run(10.0, 243.0, 6);
    run(1.0, 219.0, 4);
    run(0.0, 171.0, 0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end
endmodule
