`timescale 1ns / 1ps

module tb_tx_logic;
  localparam int DEPTH = 4096;
  localparam int NRZ_CHECKED = 300;
  localparam int PAM_CHECKED = 200;
  localparam int LAST_START_EDGE = 3;                     // clk_ser edges after rst_n rises
  localparam int PARK_LATENCY = 3;                        // park input to output, clk_ser cycles
  localparam bit [0:15] PRBS7_FIRST = 16'b0000_0010_0000_1100;   // first 16 PRBS7 bits, in time order

  logic       clk_ser = 1'b0;
  logic       clk_word = 1'b0;
  logic       rst_n = 1'b0;
  logic       prbs31_nrz = 1'b0;
  logic       prbs31_pam = 1'b0;
  logic       park_nrz = 1'b0;
  logic       park_pam = 1'b0;
  logic [7:0] nrz;
  logic [7:0] pam_msb;
  logic [7:0] pam_lsb;

  int passed = 0;
  int failed = 0;

  // DUT
  tx_logic dut (
    .clk_word   (clk_word),
    .clk_ser    (clk_ser),
    .rst_n      (rst_n),
    .prbs31_nrz (prbs31_nrz),
    .prbs31_pam (prbs31_pam),
    .park_nrz   (park_nrz),
    .park_pam   (park_pam),
    .nrz        (nrz),
    .pam_msb    (pam_msb),
    .pam_lsb    (pam_lsb)
  );

  // CHECKERS
  logic [7:0]  nrz_flip = '0;
  logic [15:0] pam_line;
  logic        check_clear = 1'b0;
  logic        nrz_locked;
  logic        pam_locked;
  logic [31:0] nrz_errors;
  logic [31:0] pam_errors;

  always_comb
    for (int k = 0; k < 8; k++) begin
      pam_line[2*k]   = pam_msb[k];
      pam_line[2*k+1] = pam_lsb[k];
    end

  prbs_check #(.SYMBOLS(8), .BITS(1)) nrz_check (
    .clk (clk_ser), .rst_n (rst_n), .prbs31 (prbs31_nrz), .clear (check_clear),
    .word (nrz ^ nrz_flip), .locked (nrz_locked), .errors (nrz_errors)
  );

  prbs_check #(.SYMBOLS(8), .BITS(2)) pam_check (
    .clk (clk_ser), .rst_n (rst_n), .prbs31 (prbs31_pam), .clear (check_clear),
    .word (pam_line), .locked (pam_locked), .errors (pam_errors)
  );

  // CLOCKS
  // clk_word rises 2 ns after clk_ser, as the divider chain delivers them.
  always #2 clk_ser = ~clk_ser;

  initial begin
    #4;
    forever begin
      clk_word = 1'b1;
      #4 clk_word = 1'b0;
      #4;
    end
  end

  // RECORDER
  bit recording = 1'b0;
  bit clocked = 1'b0;
  int cycles = 0;
  int unknown_cycles = 0;
  int reset_nonzero_cycles = 0;
  int edges = 0;                  // clk_ser edges since rst_n rose
  bit nrz_seen [DEPTH];
  bit msb_seen [DEPTH];
  bit lsb_seen [DEPTH];
  bit word_low_seen [DEPTH/8];    // clk_word was low at the launching clk_ser edge
  int launch_edge [DEPTH/8];      // clk_ser edge that launched the cycle, 0 before the first
  bit word_level;

  // The reduction stands in for $isunknown, whose result Icarus misreads inside an if.
  function automatic bit outputs_known();
    return (^{nrz, pam_msb, pam_lsb}) !== 1'bx;
  endfunction

  always @(posedge clk_ser) begin
    clocked <= 1'b1;
    word_level = clk_word;
    if (recording)
      edges++;
  end

  always @(negedge clk_ser) begin
    if (clocked && !outputs_known())
      unknown_cycles++;
    if (clocked && !rst_n && {nrz, pam_msb, pam_lsb} !== '0)
      reset_nonzero_cycles++;
    if (recording && cycles < DEPTH / 8) begin
      for (int k = 0; k < 8; k++) begin
        nrz_seen[8*cycles+k] = nrz[k];
        msb_seen[8*cycles+k] = pam_msb[k];
        lsb_seen[8*cycles+k] = pam_lsb[k];
      end
      word_low_seen[cycles] = !word_level;
      launch_edge[cycles] = edges;
      cycles++;
    end
  end

  // REFERENCE
  // The sequence is built from its recurrence, b[n] = b[n-7] ^ b[n-6] or b[n] = b[n-31] ^ b[n-28],
  // with the seed as the bits before b[0], instead of from a shift register.
  bit nrz_ref [DEPTH];
  bit pam_ref [2*DEPTH];
  bit history [2*DEPTH+31];

  function automatic int seed_length(input bit long_poly);
    return long_poly ? 31 : 7;
  endfunction

  task automatic fill_history(input bit long_poly, input int count);
    int length;
    int shorter;
    length  = seed_length(long_poly);
    shorter = long_poly ? 28 : 6;
    for (int n = 0; n < length; n++)
      history[n] = 1'b1;
    for (int n = 0; n < count; n++)
      history[n+length] = history[n] ^ history[n+length-shorter];
  endtask

  task automatic make_references(input bit long_nrz, input bit long_pam);
    fill_history(long_nrz, DEPTH);
    for (int n = 0; n < DEPTH; n++)
      nrz_ref[n] = history[n+seed_length(long_nrz)];
    fill_history(long_pam, 2*DEPTH);
    for (int n = 0; n < 2*DEPTH; n++)
      pam_ref[n] = history[n+seed_length(long_pam)];
  endtask

  // RESULTS
  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // STREAM START
  // The start is the first index at which the expected run follows nothing but reset zeros.
  function automatic bit nrz_matches(input int start, input int count);
    bit ok;
    ok = 1'b1;
    for (int i = 0; i < start; i++)
      ok &= nrz_seen[i] == 1'b0;
    for (int i = 0; i < count; i++)
      ok &= nrz_seen[start+i] == nrz_ref[i];
    return ok;
  endfunction

  function automatic bit pam_matches(input int start, input int count);
    bit ok;
    ok = 1'b1;
    for (int i = 0; i < start; i++)
      ok &= msb_seen[i] == 1'b0 && lsb_seen[i] == 1'b0;
    for (int i = 0; i < count; i++)
      ok &= msb_seen[start+i] == pam_ref[2*i] && lsb_seen[start+i] == pam_ref[2*i+1];
    return ok;
  endfunction

  function automatic int nrz_start(input int count);
    int found;
    found = -1;
    for (int start = 0; start + count <= 8 * cycles; start++)
      if (found < 0 && nrz_matches(start, count))
        found = start;
    return found;
  endfunction

  function automatic int pam_start(input int count);
    int found;
    found = -1;
    for (int start = 0; start + count <= 8 * cycles; start++)
      if (found < 0 && pam_matches(start, count))
        found = start;
    return found;
  endfunction

  function automatic bit zero_before(input int start);
    bit ok;
    ok = 1'b1;
    for (int i = 0; i < start; i++)
      ok &= nrz_seen[i] == 1'b0 && msb_seen[i] == 1'b0 && lsb_seen[i] == 1'b0;
    return ok;
  endfunction

  // RESET AND RELEASE
  // Reset is released a chosen time after a rising edge of clk_word.
  task automatic restart(input bit long_nrz, input bit long_pam, input real release_ns);
    rst_n = 1'b0;
    recording = 1'b0;
    prbs31_nrz = long_nrz;
    prbs31_pam = long_pam;
    make_references(long_nrz, long_pam);
    repeat (4) @(posedge clk_word);
    #(release_ns);
    cycles = 0;
    edges = 0;
    recording = 1'b1;
    rst_n = 1'b1;
  endtask

  int word_high_starts = 0;
  int word_low_starts = 0;

  task automatic run_stream(input string name, input bit long_nrz, input bit long_pam,
                            input real release_ns);
    int nrz_at;
    int pam_at;
    int start_edge;
    bit first_ok;

    restart(long_nrz, long_pam, release_ns);
    repeat (60) @(posedge clk_ser);
    check_clear = 1'b1;
    @(posedge clk_ser);
    check_clear = 1'b0;
    repeat (40) @(posedge clk_ser);
    recording = 1'b0;

    nrz_at = nrz_start(NRZ_CHECKED);
    pam_at = pam_start(PAM_CHECKED);
    check({name, " nrz first 300 bits"}, nrz_at >= 0);
    check({name, " pam first 200 symbols"}, pam_at >= 0);
    check({name, " nrz starts on symbol 0 of a cycle"}, nrz_at >= 0 && nrz_at % 8 == 0);
    check({name, " pam starts on symbol 0 of a cycle"}, pam_at >= 0 && pam_at % 8 == 0);
    check({name, " lanes start together"}, nrz_at == pam_at);
    check({name, " outputs zero before the stream starts"}, nrz_at >= 0 && zero_before(nrz_at));

    // A late start would still match the sequence, so the launching edge itself is checked.
    start_edge = nrz_at >= 0 ? launch_edge[nrz_at/8] : 0;
    check({name, $sformatf(" first symbols launched by clk_ser edge %0d", LAST_START_EDGE)},
          start_edge >= 1 && start_edge <= LAST_START_EDGE);
    check({name, " nrz continuous to the end of the record"},
          nrz_at >= 0 && nrz_matches(nrz_at, 8 * cycles - nrz_at));
    check({name, " pam continuous to the end of the record"},
          pam_at >= 0 && pam_matches(pam_at, 8 * cycles - pam_at));
    if (nrz_at >= 0) begin
      if (word_low_seen[nrz_at/8])
        word_low_starts++;
      else
        word_high_starts++;
    end

    if (!long_nrz) begin
      first_ok = nrz_at >= 0;
      for (int i = 0; i < 16 && first_ok; i++)
        first_ok = nrz_seen[nrz_at+i] == PRBS7_FIRST[i];
      check({name, " nrz first 16 bits typed in"}, first_ok);
    end
    if (!long_pam) begin
      first_ok = pam_at >= 0;
      for (int i = 0; i < 8 && first_ok; i++)
        first_ok = msb_seen[pam_at+i] == PRBS7_FIRST[2*i]
                && lsb_seen[pam_at+i] == PRBS7_FIRST[2*i+1];
      check({name, " pam first 8 symbols typed in"}, first_ok);
    end

    check({name, " nrz checker locked without errors"}, nrz_locked && nrz_errors == 0);
    check({name, " pam checker locked without errors"}, pam_locked && pam_errors == 0);
  endtask

  // INITIAL STATE
  initial begin
    int errors_before;

    @(posedge clk_ser);
    #0.5;
    check("outputs known on the first clock in reset", outputs_known());
    check("outputs zero in reset", {nrz, pam_msb, pam_lsb} == '0);

    // REFERENCE AGAINST TYPED BITS
    make_references(1'b0, 1'b0);
    begin
      bit typed_ok;
      typed_ok = 1'b1;
      for (int i = 0; i < 16; i++)
        typed_ok &= nrz_ref[i] == PRBS7_FIRST[i];
      check("reference matches typed PRBS7 bits", typed_ok);
    end

    // RELEASE PHASE SWEEP
    // Offsets below 2 ns or above 6 ns put the first take on a clk_ser edge with clk_word high,
    // the others on one with clk_word low.
    for (int step = 0; step < 16; step++) begin
      string name;
      name = $sformatf("prbs7 release %.2f ns", 0.25 + 0.5 * step);
      run_stream(name, 1'b0, 1'b0, 0.25 + 0.5 * step);
    end
    check("sweep starts at both clk_word levels", word_high_starts > 0 && word_low_starts > 0);

    // POLYNOMIALS
    run_stream("prbs31 release 1.0 ns", 1'b1, 1'b1, 1.0);
    run_stream("prbs31 release 5.0 ns", 1'b1, 1'b1, 5.0);
    run_stream("nrz prbs31 pam prbs7", 1'b1, 1'b0, 3.0);
    run_stream("nrz prbs7 pam prbs31", 1'b0, 1'b1, 6.0);

    // CHECKER ERROR COUNT
    // One flipped bit must count exactly three errors.
    run_stream("checker run", 1'b0, 1'b0, 2.0);
    errors_before = nrz_errors;
    @(posedge clk_ser);
    #1 nrz_flip = 8'b0000_1000;
    @(posedge clk_ser);
    #1 nrz_flip = '0;
    repeat (4) @(posedge clk_ser);
    check("checker counts one flip as three errors", nrz_errors == errors_before + 3);
    check("checker stays locked after one flip", nrz_locked);

    // PARK
    begin
      int nrz_at;
      int park_nrz_on;
      int park_pam_on;
      int park_nrz_off;
      int park_pam_off;
      int parked_cycles;
      int mismatches;
      int i;

      restart(1'b0, 1'b0, 1.0);
      repeat (60) @(posedge clk_ser);
      #1 park_nrz = 1'b1;
      park_nrz_on = cycles;
      repeat (24) @(posedge clk_ser);
      #1 park_pam = 1'b1;
      park_pam_on = cycles;
      repeat (24) @(posedge clk_ser);
      #1 park_nrz = 1'b0;
      park_nrz_off = cycles;
      repeat (24) @(posedge clk_ser);
      #1 park_pam = 1'b0;
      park_pam_off = cycles;
      repeat (40) @(posedge clk_ser);
      recording = 1'b0;

      nrz_at = nrz_start(NRZ_CHECKED);
      check("park run start", nrz_at >= 0 && nrz_at == pam_start(PAM_CHECKED));

      // NRZ lane parked on 1, then back on its own sequence
      parked_cycles = 0;
      mismatches = 0;
      for (int c = nrz_at / 8; c < cycles; c++)
        for (int k = 0; k < 8; k++) begin
          i = 8 * c + k;
          if (c >= park_nrz_on + PARK_LATENCY && c < park_nrz_off) begin
            mismatches += nrz_seen[i] != 1'b1;
            parked_cycles += k == 0;
          end else if (c < park_nrz_on || c >= park_nrz_off + PARK_LATENCY) begin
            mismatches += nrz_seen[i] != nrz_ref[i-nrz_at];
          end
        end
      check("nrz park holds 1 and the sequence runs on", mismatches == 0 && parked_cycles > 40);

      // PAM4 lane parked on +3 (msb 1, lsb 0)
      parked_cycles = 0;
      mismatches = 0;
      for (int c = nrz_at / 8; c < cycles; c++)
        for (int k = 0; k < 8; k++) begin
          i = 8 * c + k;
          if (c >= park_pam_on + PARK_LATENCY && c < park_pam_off) begin
            mismatches += msb_seen[i] != 1'b1 || lsb_seen[i] != 1'b0;
            parked_cycles += k == 0;
          end else if (c < park_pam_on || c >= park_pam_off + PARK_LATENCY) begin
            mismatches += msb_seen[i] != pam_ref[2*(i-nrz_at)]
                       || lsb_seen[i] != pam_ref[2*(i-nrz_at)+1];
          end
        end
      check("pam park holds +3 and the sequence runs on", mismatches == 0 && parked_cycles > 40);
    end

    // RESET IN FLIGHT
    check("outputs never unknown after the first clock", unknown_cycles == 0);
    check("outputs zero whenever reset is asserted", reset_nonzero_cycles == 0);
    #1.3 rst_n = 1'b0;
    #0.1;
    check("reset clears outputs at once", {nrz, pam_msb, pam_lsb} == '0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end
endmodule
