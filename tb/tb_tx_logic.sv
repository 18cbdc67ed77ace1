`timescale 1ns / 1ps

module tb_tx_logic;
  localparam int DEPTH = 4096;
  localparam int NRZ_CHECKED = 300;
  localparam int PAM_CHECKED = 200;
  localparam int FIRST_START_EDGE = 4;                    // clk_ser edges after rst_n rises
  localparam int LAST_START_EDGE = 5;
  localparam int USER_LATENCY = 5;                        // clk_ser cycles, release 3 ns after clk_word
  localparam int STACK_HOLD_WORDS = 8;                    // clk_word edges after release with stack_en low
  localparam int STACK_WAKE_WORDS = 256;                  // words parked from each rise of stack_en
  localparam bit [0:15] PRBS7_FIRST = 16'b0000_0010_0000_1100;   // first 16 PRBS7 bits, in time order

  localparam logic [3:0] ADDR_MODE      = 4'd0;
  localparam logic [3:0] ADDR_LOAD      = 4'd1;
  localparam logic [3:0] ADDR_MIDPOINT  = 4'd2;
  localparam logic [3:0] ADDR_CODE      = 4'd3;
  localparam logic [3:0] ADDR_ZQ_CTRL   = 4'd9;
  localparam logic [3:0] ADDR_ZQ_STATUS = 4'd10;
  localparam logic [3:0] ADDR_ZQ_END    = 4'd11;

  logic        clk_ser = 1'b0;
  logic        clk_word = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] nrz_word = '0;
  logic [31:0] pam_word = '0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;
  logic [7:0]  nrz;
  logic [7:0]  pam_msb;
  logic [7:0]  pam_lsb;
  logic [2:0]  zq_sel;
  logic [3:0]  zq_code;
  logic        zq_swap;
  logic        zq_strobe;
  logic        zq_en;
  logic [3:0]  code_nrz_up;
  logic [3:0]  code_nrz_dn;
  logic [3:0]  code_hsd_up;
  logic [3:0]  code_hsd_dn;
  logic [3:0]  code_lsd_src;
  logic [3:0]  code_lsd_snk;
  logic [2:0]  load_code;
  logic [2:0]  mid_code;
  logic        stack_en;

  int passed = 0;
  int failed = 0;

  // LANE LOGIC
  // Built as in the lane's cosimulation, without calibration after reset and without the stack's hold and wake.
  // The comparator never answers.
  tx_logic #(.AUTO_CAL(1'b0), .STACK_HOLD(1'b0), .STACK_WAKE(0)) dut (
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
    .zq_out       (1'b0),
    .zq_ready     (1'b0),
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

  // CHECKERS
  logic [7:0]  nrz_flip = '0;
  logic [15:0] pam_line;
  logic        check_clear = 1'b0;
  logic        nrz_check_prbs31 = 1'b0;
  logic        pam_check_prbs31 = 1'b0;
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
    .clk (clk_ser), .rst_n (rst_n), .prbs31 (nrz_check_prbs31), .clear (check_clear),
    .word (nrz ^ nrz_flip), .locked (nrz_locked), .errors (nrz_errors)
  );

  prbs_check #(.SYMBOLS(8), .BITS(2)) pam_check (
    .clk (clk_ser), .rst_n (rst_n), .prbs31 (pam_check_prbs31), .clear (check_clear),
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

  // USER WORDS
  // A fresh random word after every clk_word edge, kept by word count for the reference.
  int          word_count = 0;
  logic [15:0] nrz_sent [DEPTH];
  logic [31:0] pam_sent [DEPTH];
  int          sent_at_cycle [DEPTH];   // recorded clk_ser cycles when the word was driven

  // REGISTER PORT
  task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk_word);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge clk_word);
    #0.5;
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
    reg_addr = addr;
    #0.1;
    data = reg_rdata;
  endtask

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
  bit stack_seen [DEPTH/8];
  bit word_level;

  always @(posedge clk_word) begin
    #0.5;
    nrz_word = 16'($urandom);
    pam_word = $urandom;
    if (word_count < DEPTH) begin
      nrz_sent[word_count] = nrz_word;
      pam_sent[word_count] = pam_word;
      sent_at_cycle[word_count] = cycles;
    end
    word_count++;
  end

  // The reduction stands in for $isunknown, whose result Icarus misreads inside an if.
  function automatic bit outputs_known();
    return (^{nrz, pam_msb, pam_lsb, code_nrz_up, code_nrz_dn, code_hsd_up, code_hsd_dn, code_lsd_src,
              code_lsd_snk, load_code, mid_code, stack_en, zq_sel, zq_code, zq_swap, zq_strobe, zq_en,
              reg_rdata}) !== 1'bx;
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
      stack_seen[cycles] = stack_en;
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
  task automatic restart(input real release_ns);
    rst_n = 1'b0;
    recording = 1'b0;
    nrz_check_prbs31 = 1'b0;
    pam_check_prbs31 = 1'b0;
    make_references(1'b0, 1'b0);
    repeat (4) @(posedge clk_word);
    #(release_ns);
    cycles = 0;
    edges = 0;
    word_count = 0;
    recording = 1'b1;
    rst_n = 1'b1;
  endtask

  task automatic clear_checkers();
    @(posedge clk_ser);
    #0.5 check_clear = 1'b1;
    @(posedge clk_ser);
    #0.5 check_clear = 1'b0;
  endtask

  int word_high_starts = 0;
  int word_low_starts = 0;

  task automatic run_stream(input string name, input real release_ns);
    int nrz_at;
    int pam_at;
    int start_edge;
    bit first_ok;

    restart(release_ns);
    repeat (60) @(posedge clk_ser);
    clear_checkers();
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
    check({name, $sformatf(" first symbols launched by clk_ser edge %0d to %0d", FIRST_START_EDGE, LAST_START_EDGE)},
          start_edge >= FIRST_START_EDGE && start_edge <= LAST_START_EDGE);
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

    first_ok = nrz_at >= 0;
    for (int i = 0; i < 16 && first_ok; i++)
      first_ok = nrz_seen[nrz_at+i] == PRBS7_FIRST[i];
    check({name, " nrz first 16 bits typed in"}, first_ok);
    first_ok = pam_at >= 0;
    for (int i = 0; i < 8 && first_ok; i++)
      first_ok = msb_seen[pam_at+i] == PRBS7_FIRST[2*i]
              && lsb_seen[pam_at+i] == PRBS7_FIRST[2*i+1];
    check({name, " pam first 8 symbols typed in"}, first_ok);

    check({name, " nrz checker locked without errors"}, nrz_locked && nrz_errors == 0);
    check({name, " pam checker locked without errors"}, pam_locked && pam_errors == 0);
  endtask

  // POLYNOMIAL SWITCH
  // A running lane is switched by a mode write, and the self-synchronising checkers relock on it.
  task automatic run_polynomials(input string name, input bit long_nrz, input bit long_pam);
    restart(1.0);
    repeat (20) @(posedge clk_ser);
    write_reg(ADDR_MODE, {2'b00, long_pam, long_nrz, 4'b0011});
    nrz_check_prbs31 = long_nrz;
    pam_check_prbs31 = long_pam;
    repeat (10) @(posedge clk_ser);
    clear_checkers();
    repeat (60) @(posedge clk_ser);
    check({name, " nrz checker locked without errors"}, nrz_locked && nrz_errors == 0);
    check({name, " pam checker locked without errors"}, pam_locked && pam_errors == 0);
  endtask

  // USER WORD MATCH
  // Word w, driven in clk_word cycle w, must appear as the two clk_ser cycles from start + 2 w,
  // low half first.
  function automatic bit user_cycle_matches(input bit pam, input int start, input int c);
    int w;
    int half;
    bit ok;
    w = (c - start) / 2;
    half = (c - start) % 2;
    ok = 1'b1;
    for (int k = 0; k < 8; k++)
      if (pam)
        ok &= msb_seen[8*c+k] == pam_sent[w][16*half+2*k] && lsb_seen[8*c+k] == pam_sent[w][16*half+2*k+1];
      else
        ok &= nrz_seen[8*c+k] == nrz_sent[w][8*half+k];
    return ok;
  endfunction

  function automatic int user_start(input bit pam, input int first, input int last);
    int found;
    bit ok;
    found = -1;
    for (int start = 0; start < 40 && found < 0; start++) begin
      ok = 1'b1;
      for (int c = first; c < last; c++)
        ok &= c >= start && user_cycle_matches(pam, start, c);
      if (ok)
        found = start;
    end
    return found;
  endfunction

  // CALIBRATING LOGIC
  // The product's reset value of zq_ctrl.auto, with a behavioural comparator and replicas.
  logic        product_rst_n = 1'b0;
  logic [3:0]  product_addr = '0;
  logic [7:0]  product_wdata = '0;
  logic        product_we = 1'b0;
  logic [7:0]  product_rdata;
  logic [2:0]  product_sel;
  logic [3:0]  product_code;
  logic        product_swap;
  logic        product_strobe;
  logic        product_zq_en;
  logic        product_out;
  logic        product_ready;
  logic [7:0]  product_nrz;
  logic [7:0]  product_msb;
  logic [7:0]  product_lsb;
  logic [5:0][3:0] product_codes;
  logic [2:0]  product_load;
  logic [2:0]  product_mid;
  logic        product_stack_en;

  tx_logic product (
    .clk_word     (clk_word),
    .clk_ser      (clk_ser),
    .rst_n        (product_rst_n),
    .nrz_word     (nrz_word),
    .pam_word     (pam_word),
    .reg_addr     (product_addr),
    .reg_wdata    (product_wdata),
    .reg_we       (product_we),
    .reg_rdata    (product_rdata),
    .zq_sel       (product_sel),
    .zq_code      (product_code),
    .zq_swap      (product_swap),
    .zq_strobe    (product_strobe),
    .zq_en        (product_zq_en),
    .zq_out       (product_out),
    .zq_ready     (product_ready),
    .nrz          (product_nrz),
    .pam_msb      (product_msb),
    .pam_lsb      (product_lsb),
    .code_nrz_up  (product_codes[0]),
    .code_nrz_dn  (product_codes[1]),
    .code_hsd_up  (product_codes[2]),
    .code_hsd_dn  (product_codes[3]),
    .code_lsd_src (product_codes[4]),
    .code_lsd_snk (product_codes[5]),
    .load_code    (product_load),
    .mid_code     (product_mid),
    .stack_en     (product_stack_en)
  );

  comparator_model comparator (
    .sel (product_sel), .code (product_code), .swap (product_swap), .strobe (product_strobe),
    .out (product_out), .ready (product_ready)
  );

  task automatic product_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk_word);
    product_addr = addr;
    product_wdata = data;
    product_we = 1'b1;
    @(posedge clk_word);
    #0.5;
    product_we = 1'b0;
  endtask

  task automatic product_read(input logic [3:0] addr, output logic [7:0] data);
    product_addr = addr;
    #0.1;
    data = product_rdata;
  endtask

  // Waits for done in zq_status and counts the clk_ser cycles that were not parked while busy.
  int unparked_while_busy = 0;
  int parked_cycles = 0;

  // park_taken: both gearboxes took a parked word with the last take before the clk_ser edge just gone.
  bit park_taken = 1'b0;
  bit park_next = 1'b0;

  always @(negedge clk_ser) begin
    park_taken = park_next;
    if (product.cal_busy && park_taken) begin
      parked_cycles++;
      if (product_nrz !== 8'hff || product_msb !== 8'hff || product_lsb !== 8'h00)
        unparked_while_busy++;
    end
    if (product.nrz_gearbox.take)
      park_next = product.park_nrz && product.park_pam;
  end

  // zq_en must follow the sequencer's busy, and the lane logic without a start never powers calibration.
  int powered_cycles = 0;
  int power_mismatches = 0;
  int lane_powered_cycles = 0;

  always @(negedge clk_word) begin
    if (product_rst_n && product_zq_en !== product.cal_busy)
      power_mismatches++;
    if (product_zq_en === 1'b1)
      powered_cycles++;
    if (zq_en !== 1'b0)
      lane_powered_cycles++;
  end

  // WORD BOUNDARIES OF THE CALIBRATING LOGIC
  // A word leaves as two clk_ser cycles, the first launched with clk_word low. PRBS7 never holds eight equal
  // NRZ bits, so a cycle of NRZ park symbols is always a parked cycle.
  bit watching = 1'b0;
  bit was_parked = 1'b0;
  int park_starts = 0;
  int resumes = 0;
  int split_words = 0;
  int lanes_apart = 0;
  int code_changes = 0;
  int exposed_changes = 0;

  function automatic bit product_parked();
    return product_nrz === 8'hff && product_msb === 8'hff && product_lsb === 8'h00;
  endfunction

  always @(negedge clk_ser)
    if (watching) begin
      bit nrz_parked;
      bit pam_parked;
      nrz_parked = product_nrz === 8'hff;
      pam_parked = product_msb === 8'hff && product_lsb === 8'h00;
      lanes_apart += nrz_parked != pam_parked;
      if (nrz_parked != was_parked) begin
        if (nrz_parked)
          park_starts++;
        else
          resumes++;
        split_words += word_level;
      end
      was_parked = nrz_parked;
    end

  // The codes change on a clk_word edge, so the cycles launched 2 ns before and 2 ns after it must be parked,
  // with busy still high.
  always @(posedge clk_word)
    if (watching) begin
      logic [5:0][3:0] codes_before;
      codes_before = product_codes;
      #1;
      if (product_codes != codes_before) begin
        code_changes++;
        if (product_zq_en !== 1'b1 || !product_parked())
          exposed_changes++;
        @(posedge clk_ser);
        #1;
        if (!product_parked())
          exposed_changes++;
      end
    end

  task automatic wait_calibration(output logic [7:0] status, output int waited);
    waited = 0;
    do begin
      @(posedge clk_word);
      #1 product_read(ADDR_ZQ_STATUS, status);
      waited++;
    end while (!status[0] && waited < 5000);
  endtask

  // PRODUCT CHECKERS
  logic [15:0] product_line;
  logic        product_clear = 1'b0;
  logic        product_nrz_locked;
  logic        product_pam_locked;
  logic [31:0] product_nrz_errors;
  logic [31:0] product_pam_errors;

  always_comb
    for (int k = 0; k < 8; k++) begin
      product_line[2*k]   = product_msb[k];
      product_line[2*k+1] = product_lsb[k];
    end

  prbs_check #(.SYMBOLS(8), .BITS(1)) product_nrz_check (
    .clk (clk_ser), .rst_n (product_rst_n), .prbs31 (1'b0), .clear (product_clear),
    .word (product_nrz), .locked (product_nrz_locked), .errors (product_nrz_errors)
  );

  prbs_check #(.SYMBOLS(8), .BITS(2)) product_pam_check (
    .clk (clk_ser), .rst_n (product_rst_n), .prbs31 (1'b0), .clear (product_clear),
    .word (product_line), .locked (product_pam_locked), .errors (product_pam_errors)
  );

  // POWER-UP LOGIC
  // The product's stack hold and wake, with calibration off after reset, so only the wake parks the lanes.
  logic        power_rst_n = 1'b0;
  logic [3:0]  power_addr = '0;
  logic [7:0]  power_wdata = '0;
  logic        power_we = 1'b0;
  logic [7:0]  power_rdata;
  logic [7:0]  power_nrz;
  logic [7:0]  power_msb;
  logic [7:0]  power_lsb;
  logic        power_stack_en;
  logic [2:0]  power_zq_sel;
  logic [3:0]  power_zq_code;
  logic        power_zq_swap;
  logic        power_zq_strobe;
  logic        power_zq_en;
  logic [5:0][3:0] power_codes;
  logic [2:0]  power_load;
  logic [2:0]  power_mid;

  tx_logic #(.AUTO_CAL(1'b0)) power_up (
    .clk_word     (clk_word),
    .clk_ser      (clk_ser),
    .rst_n        (power_rst_n),
    .nrz_word     (nrz_word),
    .pam_word     (pam_word),
    .reg_addr     (power_addr),
    .reg_wdata    (power_wdata),
    .reg_we       (power_we),
    .reg_rdata    (power_rdata),
    .zq_sel       (power_zq_sel),
    .zq_code      (power_zq_code),
    .zq_swap      (power_zq_swap),
    .zq_strobe    (power_zq_strobe),
    .zq_en        (power_zq_en),
    .zq_out       (1'b0),
    .zq_ready     (1'b0),
    .nrz          (power_nrz),
    .pam_msb      (power_msb),
    .pam_lsb      (power_lsb),
    .code_nrz_up  (power_codes[0]),
    .code_nrz_dn  (power_codes[1]),
    .code_hsd_up  (power_codes[2]),
    .code_hsd_dn  (power_codes[3]),
    .code_lsd_src (power_codes[4]),
    .code_lsd_snk (power_codes[5]),
    .load_code    (power_load),
    .mid_code     (power_mid),
    .stack_en     (power_stack_en)
  );

  task automatic power_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk_word);
    power_addr = addr;
    power_wdata = data;
    power_we = 1'b1;
    @(posedge clk_word);
    #0.5;
    power_we = 1'b0;
  endtask

  logic [15:0] power_line;
  logic        power_clear = 1'b0;
  logic        power_nrz_locked;
  logic        power_pam_locked;
  logic [31:0] power_nrz_errors;
  logic [31:0] power_pam_errors;

  always_comb
    for (int k = 0; k < 8; k++) begin
      power_line[2*k]   = power_msb[k];
      power_line[2*k+1] = power_lsb[k];
    end

  prbs_check #(.SYMBOLS(8), .BITS(1)) power_nrz_check (
    .clk (clk_ser), .rst_n (power_rst_n), .prbs31 (1'b0), .clear (power_clear),
    .word (power_nrz), .locked (power_nrz_locked), .errors (power_nrz_errors)
  );

  prbs_check #(.SYMBOLS(8), .BITS(2)) power_pam_check (
    .clk (clk_ser), .rst_n (power_rst_n), .prbs31 (1'b0), .clear (power_clear),
    .word (power_line), .locked (power_pam_locked), .errors (power_pam_errors)
  );

  // STACK ENABLE AFTER RELEASE
  // Word clock edges are counted from the word domain's release of each logic, and the edge on which stack_en
  // rises is kept with the calibration's busy at that edge.
  int  power_edges = 0;
  int  power_rise_edge = -1;
  int  power_stack_in_reset = 0;
  bit  power_stack_before = 1'b0;
  int  product_edges = 0;
  int  product_rise_edge = -1;
  bit  product_rise_busy = 1'b0;
  bit  product_stack_before = 1'b0;

  always @(posedge clk_word) begin
    #0.5;
    power_edges = power_up.rst_control_n === 1'b1 ? power_edges + 1 : 0;
    if (power_stack_en && !power_stack_before && power_rise_edge < 0)
      power_rise_edge = power_edges;
    power_stack_before = power_stack_en;
    product_edges = product.rst_control_n === 1'b1 ? product_edges + 1 : 0;
    if (product_stack_en && !product_stack_before && product_rise_edge < 0) begin
      product_rise_edge = product_edges;
      product_rise_busy = product.cal_busy;
    end
    product_stack_before = product_stack_en;
  end

  always @(negedge clk_ser)
    if (!power_rst_n && power_stack_en !== 1'b0)
      power_stack_in_reset++;

  // WAKE
  // Words are counted by their takes from each rise of stack_en. Every cycle of the first STACK_WAKE_WORDS takes
  // must be parked on both lanes, and the first NRZ cycle off its park symbol must open take STACK_WAKE_WORDS + 1,
  // launched with clk_word low.
  int  wake_rises = 0;
  int  wake_takes = -1;
  int  wake_unparked = 0;
  int  resume_take = -1;
  bit  resume_word_low = 1'b0;
  bit  wake_stack_before = 1'b0;

  always @(posedge clk_word) begin
    #0.5;
    if (power_stack_en && !wake_stack_before) begin
      wake_rises++;
      wake_takes = 0;
      resume_take = -1;
    end
    wake_stack_before = power_stack_en;
  end

  always @(posedge clk_ser) begin
    bit word_low;
    word_low = !clk_word;
    #0.5;
    if (wake_takes >= 0) begin
      if (word_low)
        wake_takes++;
      if (wake_takes >= 1 && wake_takes <= STACK_WAKE_WORDS
          && !(power_nrz === 8'hff && power_msb === 8'hff && power_lsb === 8'h00))
        wake_unparked++;
      if (wake_takes >= 1 && resume_take < 0 && power_nrz !== 8'hff) begin
        resume_take = wake_takes;
        resume_word_low = word_low;
      end
    end
  end

  initial begin
    int errors_before;
    logic [7:0] value;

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

    // RESET VALUES
    check("codes 8 in reset", {code_nrz_up, code_nrz_dn, code_hsd_up, code_hsd_dn, code_lsd_src, code_lsd_snk}
                               == {6{4'd8}});
    check("load code 5, midpoint code 4 in reset", load_code == 3'd5 && mid_code == 3'd4);
    check("stack off in reset", product_stack_en === 1'b0 && power_stack_en === 1'b0);
    check("comparator strobe low in reset", !zq_strobe);
    check("calibration powered down in reset", zq_en === 1'b0 && product_zq_en === 1'b0);

    // RELEASE PHASE SWEEP
    // The offsets cover both clk_ser edges of a word. Every first take falls on the clk_ser edge that leads
    // a clk_word edge by 2 ns, with clk_word low, 6 ns after the word's own edge.
    for (int step = 0; step < 16; step++)
      run_stream($sformatf("prbs7 release %.2f ns", 0.25 + 0.5 * step), 0.25 + 0.5 * step);
    check($sformatf("sweep starts only with clk_word low (%0d low, %0d high)", word_low_starts, word_high_starts),
          word_low_starts == 16 && word_high_starts == 0);

    // REGISTER MAP
    restart(1.0);
    repeat (4) @(posedge clk_word);
    begin
      logic [7:0] expected [16];
      expected = '{8'h03, 8'h05, 8'h04, 8'h08, 8'h08, 8'h08, 8'h08, 8'h08, 8'h08, 8'h00, 8'h00, 8'h00,
                   8'h00, 8'h00, 8'h00, 8'h00};
      for (int addr = 0; addr < 16; addr++) begin
        read_reg(4'(addr), value);
        check($sformatf("register %0d reads %02h after reset, expected %02h", addr, value, expected[addr]),
              value === expected[addr]);
      end
    end

    // Unequal codes show a swapped order of registers or outputs.
    for (int k = 0; k < 6; k++)
      write_reg(ADDR_CODE + 4'(k), 8'(k + 2));
    write_reg(ADDR_LOAD, 8'hfa);
    write_reg(ADDR_MIDPOINT, 8'h03);
    check("code outputs in register order",
          {code_nrz_up, code_nrz_dn, code_hsd_up, code_hsd_dn, code_lsd_src, code_lsd_snk}
          == {4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7});
    check("load and midpoint codes", load_code == 3'd2 && mid_code == 3'd3);
    for (int k = 0; k < 6; k++) begin
      read_reg(ADDR_CODE + 4'(k), value);
      check($sformatf("code register %0d reads back", k), value == 8'(k + 2));
    end
    read_reg(ADDR_LOAD, value);
    check("load register keeps three bits", value == 8'h02);
    write_reg(ADDR_MODE, 8'hff);
    read_reg(ADDR_MODE, value);
    check("mode register keeps six bits", value == 8'h3f);
    write_reg(ADDR_ZQ_STATUS, 8'hff);
    write_reg(ADDR_ZQ_END, 8'hff);
    read_reg(ADDR_ZQ_STATUS, value);
    check("zq_status ignores writes", value == 8'h00);
    read_reg(ADDR_ZQ_END, value);
    check("zq_end ignores writes", value == 8'h00);
    write_reg(ADDR_ZQ_CTRL, 8'h02);
    read_reg(ADDR_ZQ_CTRL, value);
    check("zq_ctrl keeps auto", value == 8'h02);

    // POLYNOMIALS
    run_polynomials("prbs31 both lanes", 1'b1, 1'b1);
    run_polynomials("nrz prbs31 pam prbs7", 1'b1, 1'b0);
    run_polynomials("nrz prbs7 pam prbs31", 1'b0, 1'b1);
    run_polynomials("back to prbs7", 1'b0, 1'b0);

    // CHECKER ERROR COUNT
    // One flipped bit must count exactly three errors.
    run_stream("checker run", 2.0);
    errors_before = nrz_errors;
    @(posedge clk_ser);
    #1 nrz_flip = 8'b0000_1000;
    @(posedge clk_ser);
    #1 nrz_flip = '0;
    repeat (4) @(posedge clk_ser);
    check("checker counts one flip as three errors", nrz_errors == errors_before + 3);
    check("checker stays locked after one flip", nrz_locked);

    // USER WORDS
    begin
      int switched;
      int nrz_at;
      int pam_at;

      restart(3.0);
      repeat (20) @(posedge clk_ser);
      write_reg(ADDR_MODE, 8'h0f);
      switched = cycles;
      repeat (120) @(posedge clk_ser);
      recording = 1'b0;
      nrz_at = user_start(1'b0, switched + 8, cycles);
      pam_at = user_start(1'b1, switched + 8, cycles);
      check("nrz sends the user words", nrz_at >= 0);
      check("pam sends the user words", pam_at >= 0);
      check("user words reach both lanes together", nrz_at == pam_at);
      check($sformatf("user word latency %0d cycles", nrz_at), nrz_at == USER_LATENCY);
    end

    begin
      int nrz_at;
      restart(5.0);
      repeat (20) @(posedge clk_ser);
      write_reg(ADDR_MODE, 8'h07);
      repeat (10) @(posedge clk_ser);
      clear_checkers();
      repeat (100) @(posedge clk_ser);
      recording = 1'b0;
      nrz_at = user_start(1'b0, cycles - 80, cycles);
      check("nrz user words beside pam prbs7", nrz_at >= 0);
      check("pam prbs7 beside nrz user words", pam_locked && pam_errors == 0);
    end

    // PARK AND STACK ENABLE
    // NRZ off, both off, PAM off, both on. A disabled lane parks on NRZ 1 or PAM4 +3 (msb 1, lsb 0).
    begin
      int nrz_at;
      int change [5];
      logic [1:0] lanes [5];
      int mismatches;
      int parked;
      int off_cycles;
      int i;
      int first;
      int last;

      lanes = '{2'b11, 2'b10, 2'b00, 2'b01, 2'b11};
      restart(1.0);
      repeat (60) @(posedge clk_ser);
      change[0] = 0;
      for (int s = 1; s < 5; s++) begin
        write_reg(ADDR_MODE, {6'b0, lanes[s]});
        change[s] = cycles;
        check($sformatf("stack_en with lanes %b", lanes[s]), stack_en == (lanes[s] != 2'b00));
        repeat (48) @(posedge clk_ser);
      end
      recording = 1'b0;

      nrz_at = nrz_start(NRZ_CHECKED);
      check("park run start", nrz_at >= 0 && nrz_at == pam_start(PAM_CHECKED));

      // The mode moves 2 ns after the recorded cycle, and the gearboxes take it with the next word, 6 ns after
      // the mode's edge, so the first parked or resumed cycle is the second after.
      mismatches = 0;
      parked = 0;
      off_cycles = 0;
      for (int s = 0; s < 5; s++) begin
        first = s == 0 ? nrz_at / 8 : change[s] + 1;
        last = s == 4 ? cycles : change[s+1] + 1;
        for (int c = first; c < last; c++) begin
          for (int k = 0; k < 8; k++) begin
            i = 8 * c + k;
            if (!lanes[s][0])
              mismatches += nrz_seen[i] != 1'b1;
            else
              mismatches += nrz_seen[i] != nrz_ref[i-nrz_at];
            if (!lanes[s][1])
              mismatches += msb_seen[i] != 1'b1 || lsb_seen[i] != 1'b0;
            else
              mismatches += msb_seen[i] != pam_ref[2*(i-nrz_at)] || lsb_seen[i] != pam_ref[2*(i-nrz_at)+1];
          end
          parked += lanes[s] != 2'b11;
          off_cycles += !stack_seen[c];
        end
      end
      check($sformatf("parked lanes hold their symbols from the second cycle, %0d mismatches", mismatches),
            mismatches == 0 && parked > 120);
      check("stack off only with both lanes disabled", off_cycles >= 40 && off_cycles <= 50);
    end

    // STACK HOLD AND WAKE
    // A mode write inside the hold must not raise stack_en early. After the wake that follows reset, the host
    // disables both lanes and then enables the NRZ lane alone, which must wake the stack again.
    begin
      int rise_edge;
      power_rst_n = 1'b1;
      repeat (3) @(posedge clk_word);
      power_write(ADDR_MODE, 8'h03);
      check("stack off in reset", power_stack_in_reset == 0);
      check("stack off after a mode write inside the hold", !power_stack_en);
      repeat (STACK_WAKE_WORDS + 20) @(posedge clk_word);
      check($sformatf("stack on from word clock %0d after release", power_rise_edge),
            power_rise_edge == STACK_HOLD_WORDS + 1);
      check($sformatf("wake after reset: %0d cycles unparked inside the wake", wake_unparked),
            wake_rises == 1 && wake_unparked == 0);
      check($sformatf("wake after reset: lanes resume with word %0d, on a word boundary", resume_take),
            resume_take == STACK_WAKE_WORDS + 1 && resume_word_low);
      @(posedge clk_ser);
      #0.5 power_clear = 1'b1;
      @(posedge clk_ser);
      #0.5 power_clear = 1'b0;
      repeat (60) @(posedge clk_ser);
      check("wake after reset: lanes run prbs7 after it",
            power_nrz_locked && power_pam_locked && power_nrz_errors == 0 && power_pam_errors == 0);

      power_write(ADDR_MODE, 8'h00);
      check("both lanes disabled: stack off", !power_stack_en);
      repeat (20) @(posedge clk_word);
      power_write(ADDR_MODE, 8'h01);
      check("one lane enabled: stack on at once", power_stack_en);
      repeat (STACK_WAKE_WORDS + 20) @(posedge clk_word);
      check($sformatf("wake after a lane is enabled: %0d cycles unparked inside the wake", wake_unparked),
            wake_rises == 2 && wake_unparked == 0);
      check($sformatf("wake after a lane is enabled: nrz resumes with word %0d, on a word boundary", resume_take),
            resume_take == STACK_WAKE_WORDS + 1 && resume_word_low);
      @(posedge clk_ser);
      #0.5 power_clear = 1'b1;
      @(posedge clk_ser);
      #0.5 power_clear = 1'b0;
      repeat (60) @(posedge clk_ser);
      check("wake after a lane is enabled: nrz runs prbs7, pam stays parked",
            power_nrz_locked && power_nrz_errors == 0 && power_msb === 8'hff && power_lsb === 8'h00);
    end

    // CALIBRATION AFTER RESET
    comparator.set_trips(6.4, 9.3, 3.7, 12.2, 7.6, 10.1);
    comparator.offset = 0.25;
    begin
      int waited;
      logic [7:0] status;

      product_rst_n = 1'b1;
      repeat (4) @(posedge clk_word);
      #1 product_read(ADDR_ZQ_STATUS, status);
      check("calibration starts after reset", status == 8'h02);
      wait_calibration(status, waited);
      check($sformatf("calibration done in %0d cycles, status %02h", waited, status), status == 8'h01);
      check("calibrated codes on the outputs", product_codes == {4'd10, 4'd8, 4'd12, 4'd4, 4'd10, 4'd7});
      product_read(ADDR_CODE + 4'd3, value);
      check("calibrated code in its register", value == 8'd12);
      product_read(ADDR_ZQ_END, value);
      check("no search at an end", value == 8'h00);
      check($sformatf("lanes parked while busy, %0d cycles", parked_cycles),
            unparked_while_busy == 0 && parked_cycles > 300);
      check($sformatf("stack on from word clock %0d after release, while calibrating", product_rise_edge),
            product_rise_edge == STACK_HOLD_WORDS + 1 && product_rise_busy && product_stack_en);
      check($sformatf("calibration powered for %0d cycles and down after it", powered_cycles),
            powered_cycles > product.WAKE_CYCLES && product_zq_en === 1'b0);
      repeat (20) @(posedge clk_ser);
      @(posedge clk_ser);
      #0.5 product_clear = 1'b1;
      @(posedge clk_ser);
      #0.5 product_clear = 1'b0;
      repeat (60) @(posedge clk_ser);
      check("lanes run prbs7 after calibration",
            product_nrz_locked && product_pam_locked && product_nrz_errors == 0 && product_pam_errors == 0);

      // RECALIBRATION IN SERVICE
      // Codes one step off the calibrated ones, so that the recalibration must change them.
      begin
        logic [5:0][3:0] calibrated;
        int nrz_errors_after;
        int pam_errors_after;

        calibrated = product_codes;
        for (int k = 0; k < 6; k++)
          product_write(ADDR_CODE + 4'(k), 8'(calibrated[k] + 4'd1));
        repeat (10) @(posedge clk_ser);
        check("lanes run prbs7 on the codes written",
              product_nrz_locked && product_pam_locked && product_nrz_errors == 0 && product_pam_errors == 0);

        watching = 1'b1;
        was_parked = 1'b0;
        product_write(ADDR_ZQ_CTRL, 8'h01);
        wait_calibration(status, waited);
        check($sformatf("recalibration in service: status %02h", status), status == 8'h01);
        check("recalibration in service: calibrated codes again", product_codes == calibrated);

        waited = 0;
        while (!(product_nrz_locked && product_pam_locked) && waited < 100) begin
          @(posedge clk_ser);
          waited++;
        end
        check("recalibration in service: checkers lock again", product_nrz_locked && product_pam_locked);
        nrz_errors_after = product_nrz_errors;
        pam_errors_after = product_pam_errors;
        repeat (60) @(posedge clk_ser);
        watching = 1'b0;
        check("recalibration in service: no errors after the lanes resume",
              product_nrz_locked && product_pam_locked && product_nrz_errors == nrz_errors_after
              && product_pam_errors == pam_errors_after);
        check($sformatf("recalibration in service: lanes park %0d times and resume %0d times", park_starts, resumes),
              park_starts == 1 && resumes == 1);
        check($sformatf("recalibration in service: %0d parks or resumes inside a word", split_words),
              split_words == 0);
        check($sformatf("recalibration in service: lanes apart in %0d cycles", lanes_apart), lanes_apart == 0);
        check($sformatf("recalibration in service: %0d code changes, %0d with a lane running", code_changes,
                        exposed_changes), code_changes == 1 && exposed_changes == 0);
      end

      // Code writes are dropped while busy and taken after.
      product_write(ADDR_ZQ_CTRL, 8'h03);
      product_write(ADDR_CODE, 8'h02);
      product_read(ADDR_ZQ_STATUS, status);
      check("busy after a start write", status[1]);
      product_write(ADDR_ZQ_CTRL, 8'h03);
      wait_calibration(status, waited);
      check("code write dropped while busy", product_codes[0] == 4'd7 && status == 8'h01);
      check("second calibration from the found codes is short", waited < product.WAKE_CYCLES + 400);
      product_write(ADDR_CODE, 8'h02);
      check("code write taken when idle", product_codes[0] == 4'd2);

      // A stuck comparator, an open reference and a missing ready, each with its status bits.
      comparator.mode = 1;
      product_write(ADDR_ZQ_CTRL, 8'h01);
      wait_calibration(status, waited);
      product_read(ADDR_ZQ_END, value);
      check($sformatf("stuck comparator status %02h end %02h", status, value), status == 8'h01 && value == 8'h3f);
      check("stuck comparator writes code 8, the centre of the whole range", product_codes == {6{4'd8}});

      comparator.mode = 0;
      comparator.low_error = 4.0;
      product_write(ADDR_CODE + 4'd5, 8'h0b);
      product_write(ADDR_ZQ_CTRL, 8'h01);
      wait_calibration(status, waited);
      product_read(ADDR_ZQ_END, value);
      check($sformatf("open reference status %02h", status), status == 8'h05 && value == 8'h00);
      check("open reference keeps the codes", product_codes == {4'd11, {5{4'd8}}});

      comparator.low_error = -5.0;
      comparator.high_error = 4.0;
      product_write(ADDR_ZQ_CTRL, 8'h01);
      wait_calibration(status, waited);
      check($sformatf("shorted reference status %02h", status), status == 8'h09);
      check("shorted reference keeps the codes", product_codes == {4'd11, {5{4'd8}}});

      comparator.high_error = -5.0;
      comparator.mode = 3;
      product_write(ADDR_CODE + 4'd1, 8'h03);
      product_write(ADDR_ZQ_CTRL, 8'h01);
      wait_calibration(status, waited);
      check($sformatf("no ready status %02h", status), status == 8'h11);
      check("no ready keeps the codes", product_codes == {4'd11, 4'd8, 4'd8, 4'd8, 4'd3, 4'd8});
      check("strobe low after the time-out", !product_strobe);
      check("powered down after the time-out", product_zq_en === 1'b0);

      // Reset during the wake-up powers calibration down at once.
      comparator.mode = 0;
      product_write(ADDR_ZQ_CTRL, 8'h01);
      repeat (10) @(posedge clk_word);
      check("powered while waking", product_zq_en === 1'b1);
      #1 product_rst_n = 1'b0;
      #0.1 check("reset powers calibration down at once", product_zq_en === 1'b0);
      check("zq_en follows busy", power_mismatches == 0);
      check("lane logic never powers calibration", lane_powered_cycles == 0);
    end

    // RESET IN FLIGHT
    check("outputs never unknown after the first clock", unknown_cycles == 0);
    check("outputs zero whenever reset is asserted", reset_nonzero_cycles == 0);
    #1.3 rst_n = 1'b0;
    #0.1;
    check("reset clears outputs at once", {nrz, pam_msb, pam_lsb} == '0);
    check("reset restores the codes at once",
          {code_nrz_up, code_nrz_dn, code_hsd_up, code_hsd_dn, code_lsd_src, code_lsd_snk} == {6{4'd8}});

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end
endmodule
