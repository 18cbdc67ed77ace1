// Self-checking bench of the product logic, closed through the model's channels and a bench receiver.
`timescale 1ps/1fs

module tb_logic;
  localparam int OVERALL_TIMEOUT = 4096;
  localparam int RUN_WORDS       = 64;
  localparam int LONG_WORDS      = 4000;
  localparam int USER_WORDS      = 96;
  localparam int MAX_SYMBOLS     = 4096;
  localparam int STACK_WAKE      = 256;   // words parked from each rise of stack_en

  localparam logic [3:0] MODE      = 4'd0;
  localparam logic [3:0] CODE      = 4'd3;
  localparam logic [3:0] ZQ_CTRL   = 4'd9;
  localparam logic [3:0] ZQ_STATUS = 4'd10;
  localparam logic [3:0] ZQ_END    = 4'd11;

  localparam logic [7:0] DONE     = 8'h01;
  localparam logic [7:0] REF_LOW  = 8'h04;
  localparam logic [7:0] REF_HIGH = 8'h08;
  localparam logic [7:0] TIMEOUT  = 8'h10;

  logic        rst_n = 1'b0;
  logic [15:0] nrz_word = '0;
  logic [31:0] pam_word = '0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;
  logic        clk_word;
  real         zq_ohm = 200.0;
  logic [1:0]  comparator_fault = 2'd0;
  real         nrz_far, pam_far, pam_threshold;
  logic        sample_strobe;
  int          assertion_failures;
  int          failures = 0;
  int          checks = 0;

  tx_model #(.OVERALL_TIMEOUT(OVERALL_TIMEOUT)) model (
    .rst_n, .nrz_word, .pam_word, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .clk_word, .zq_ohm,
    .comparator_fault, .nrz_far, .pam_far, .sample_strobe, .pam_threshold, .assertion_failures
  );

  // BENCH RECEIVER
  // One sample per UI at the pulse's peak phase, thresholds at 0 and midway between the inner and outer means.
  logic        nrz_symbol;
  logic [1:0]  pam_symbol;                 // (msb, lsb)
  logic        flip_next = 1'b0;           // inverts one NRZ decision to prove the checker sees it
  logic [15:0] nrz_rx_word, nrz_rx_shift;
  logic [31:0] pam_rx_word, pam_rx_shift;
  logic        rx_word_clock = 1'b0;
  int          rx_count = 0;
  logic        recording = 1'b0;
  int          recorded = 0;
  logic        nrz_recorded [0:MAX_SYMBOLS-1];
  logic [1:0]  pam_recorded [0:MAX_SYMBOLS-1];

  always @(posedge sample_strobe) begin
    nrz_symbol = (nrz_far > 0.0) ^ flip_next;
    flip_next = 1'b0;
    if (pam_far > pam_threshold)
      pam_symbol = 2'b10;
    else if (pam_far > 0.0)
      pam_symbol = 2'b11;
    else if (pam_far > -pam_threshold)
      pam_symbol = 2'b01;
    else
      pam_symbol = 2'b00;

    nrz_rx_shift[rx_count] = nrz_symbol;
    pam_rx_shift[2*rx_count]   = pam_symbol[1];
    pam_rx_shift[2*rx_count+1] = pam_symbol[0];
    if (recording && recorded < MAX_SYMBOLS) begin
      nrz_recorded[recorded] = nrz_symbol;
      pam_recorded[recorded] = pam_symbol;
      recorded++;
    end

    rx_count++;
    if (rx_count == 16) begin
      rx_count = 0;
      nrz_rx_word = nrz_rx_shift;
      pam_rx_word = pam_rx_shift;
      rx_word_clock = 1'b1;
      #100 rx_word_clock = 1'b0;
    end
  end

  // PRBS CHECKERS
  logic        nrz_check_prbs31 = 1'b0, pam_check_prbs31 = 1'b0;
  logic        nrz_clear = 1'b0, pam_clear = 1'b0;
  logic        nrz_locked, pam_locked;
  logic [31:0] nrz_errors, pam_errors;

  prbs_check #(.SYMBOLS(16), .BITS(1)) nrz_check (
    .clk(rx_word_clock), .rst_n, .prbs31(nrz_check_prbs31), .clear(nrz_clear), .word(nrz_rx_word),
    .locked(nrz_locked), .errors(nrz_errors)
  );

  prbs_check #(.SYMBOLS(16), .BITS(2)) pam_check (
    .clk(rx_word_clock), .rst_n, .prbs31(pam_check_prbs31), .clear(pam_clear), .word(pam_rx_word),
    .locked(pam_locked), .errors(pam_errors)
  );

  // REGISTER PORT
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_word);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk_word);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic words(input int count);
    repeat (count) @(posedge clk_word);
  endtask

  // CHECKS
  task automatic check_that(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0s at %0.1f ns", what, $realtime / 1000.0);
    end
  endtask

  task automatic clear_checkers(input logic nrz, input logic pam);
    nrz_clear = nrz;
    pam_clear = pam;
    @(posedge rx_word_clock);
    @(negedge rx_word_clock);
    nrz_clear = 1'b0;
    pam_clear = 1'b0;
  endtask

  task automatic expect_clean_run(input logic nrz, input logic pam, input int count, input string what);
    int waited;
    waited = 0;
    while (((nrz && !nrz_locked) || (pam && !pam_locked)) && waited < 64) begin
      @(posedge rx_word_clock);
      waited++;
    end
    check_that((!nrz || nrz_locked) && (!pam || pam_locked), {what, ": checkers lock"});
    repeat (count) @(posedge rx_word_clock);
    if (nrz)
      check_that(nrz_locked && nrz_errors == 0, {what, ": no NRZ errors"});
    if (pam)
      check_that(pam_locked && pam_errors == 0, {what, ": no PAM4 errors"});
  endtask

  // CALIBRATION
  // zq_bias and the replicas must be powered through the wake-up and the search, and down once done.
  int powered_words = 0;

  always @(posedge clk_word)
    if (model.zq_en === 1'b1)
      powered_words++;

  task automatic check_power(input int powered_before, input string what);
    check_that(powered_words - powered_before > model.WAKE_CYCLES,
               $sformatf("%0s: powered for %0d words", what, powered_words - powered_before));
    check_that(model.zq_en === 1'b0, {what, ": powered down after done"});
  endtask

  task automatic calibrate(output logic [7:0] status, output int cycles);
    int powered_before;
    powered_before = powered_words;
    write_register(ZQ_CTRL, 8'h01);
    cycles = 2;
    status = '0;
    while (cycles < OVERALL_TIMEOUT + 64) begin
      read_register(ZQ_STATUS, status);
      cycles++;
      if (status[0] && !status[1])
        break;
    end
    check_power(powered_before, "calibration");
  endtask

  task automatic expect_codes(input logic [3:0] low, input logic [3:0] high, input string what);
    logic [7:0] code;
    for (int leg = 0; leg < 6; leg++) begin
      read_register(CODE + 4'(leg), code);
      check_that(code >= {4'd0, low} && code <= {4'd0, high}, $sformatf("%0s: code of leg type %0d is %0d", what, leg, code));
    end
  endtask

  task automatic read_codes(output logic [5:0][3:0] codes);
    logic [7:0] code;
    for (int leg = 0; leg < 6; leg++) begin
      read_register(CODE + 4'(leg), code);
      codes[leg] = code[3:0];
    end
  endtask

  function automatic string codes_text(input logic [5:0][3:0] codes);
    return $sformatf("%0d %0d %0d %0d %0d %0d", codes[0], codes[1], codes[2], codes[3], codes[4], codes[5]);
  endfunction

  // A failed reference check or a time-out writes no codes, so the lanes resume on the codes they had. Those
  // must differ from the reset codes, or a run that restored them would pass.
  task automatic failing_calibration(input real resistor, input logic [1:0] fault, input logic [7:0] flag,
                                     input string what);
    logic [7:0] status, end_bits;
    logic [5:0][3:0] held, found;
    int cycles;
    read_codes(held);
    check_that(held != {6{4'd8}}, {what, ": codes other than the reset codes before the run"});
    zq_ohm = resistor;
    comparator_fault = fault;
    calibrate(status, cycles);
    read_register(ZQ_END, end_bits);
    check_that(status[0] && !status[1], {what, ": done"});
    check_that(cycles <= OVERALL_TIMEOUT, $sformatf("%0s: ends within the overall time-out (%0d cycles)", what, cycles));
    check_that((status & (REF_LOW | REF_HIGH | TIMEOUT)) == flag,
           $sformatf("%0s: status %02h carries exactly flag %02h", what, status, flag));
    check_that(end_bits == 0, $sformatf("%0s: end bits %02h", what, end_bits));
    read_codes(found);
    check_that(found == held, $sformatf("%0s: codes %0s kept, read %0s", what, codes_text(held), codes_text(found)));
    zq_ohm = 200.0;
    comparator_fault = 2'd0;
  endtask

  // A stuck comparator ends every search at an end, and the centre of the whole range, code 8, is written.
  task automatic stuck_comparator(input logic [1:0] fault, input string what);
    logic [7:0] status, end_bits;
    int cycles;
    comparator_fault = fault;
    calibrate(status, cycles);
    read_register(ZQ_END, end_bits);
    check_that(status == DONE, $sformatf("%0s: status %02h is done alone", what, status));
    check_that(cycles <= OVERALL_TIMEOUT, $sformatf("%0s: ends within the overall time-out (%0d cycles)", what, cycles));
    check_that(end_bits == 8'h3f, $sformatf("%0s: end bits %02h", what, end_bits));
    expect_codes(4'd8, 4'd8, what);
    comparator_fault = 2'd0;
  endtask

  task automatic good_calibration(input string what);
    logic [7:0] status, end_bits;
    int cycles;
    calibrate(status, cycles);
    read_register(ZQ_END, end_bits);
    check_that(status == DONE, $sformatf("%0s: status %02h is done alone", what, status));
    check_that(end_bits == 0, {what, ": no search at an end"});
    expect_codes(4'd6, 4'd8, what);
  endtask

  // WORD BOUNDARIES
  // A word leaves the logic as two clk_ser cycles, the first launched with clk_word low. PRBS7 never holds
  // eight equal NRZ bits, so a cycle of NRZ park symbols is always a parked one.
  logic        watching = 1'b0;
  logic        was_parked = 1'b0;
  logic        lock_lost = 1'b0;
  int          park_starts = 0, resumes = 0, split_words = 0, lanes_apart = 0;
  int          code_changes = 0, exposed_changes = 0;
  logic [23:0] codes_seen;

  function automatic logic lanes_parked();
    return model.nrz === 8'hff && model.pam_msb === 8'hff && model.pam_lsb === 8'h00;
  endfunction

  function automatic logic [23:0] code_lines();
    return {model.code_lsd_snk, model.code_lsd_src, model.code_hsd_dn, model.code_hsd_up, model.code_nrz_dn,
            model.code_nrz_up};
  endfunction

  always @(posedge model.clk_ser) begin
    logic second_half, nrz_parked;
    second_half = clk_word;
    #100;
    if (watching) begin
      nrz_parked = model.nrz === 8'hff;
      lanes_apart += int'(nrz_parked != (model.pam_msb === 8'hff && model.pam_lsb === 8'h00));
      if (nrz_parked != was_parked) begin
        if (nrz_parked)
          park_starts++;
        else
          resumes++;
        split_words += int'(second_half);
      end
      was_parked = nrz_parked;
    end
  end

  // The codes change on a clk_word edge, so the cycles launched 2 ns before and 2 ns after it must be parked,
  // with the calibration still busy.
  always @(negedge clk_word)
    codes_seen = code_lines();

  always @(posedge clk_word)
    if (watching) begin
      #1000;
      if (code_lines() != codes_seen) begin
        code_changes++;
        if (model.zq_en !== 1'b1 || !lanes_parked())
          exposed_changes++;
        @(posedge model.clk_ser);
        #100;
        if (!lanes_parked())
          exposed_changes++;
      end
    end

  always @(posedge rx_word_clock)
    if (watching && !nrz_locked && !pam_locked)
      lock_lost = 1'b1;

  // STACK WAKE
  // Words are counted by their takes from each rise of stack_en. Every cycle of the first STACK_WAKE takes must
  // be parked on both lanes, and the first NRZ cycle off its park symbol is kept with its take and word half.
  int   wake_rises = 0, wake_takes = -1, wake_unparked = 0, resume_take = -1;
  logic resume_word_low = 1'b0, stack_before = 1'b0;

  always @(posedge clk_word) begin
    #1000;
    if (model.stack_en === 1'b1 && !stack_before) begin
      wake_rises++;
      wake_takes = 0;
      resume_take = -1;
    end
    stack_before = model.stack_en === 1'b1;
  end

  always @(posedge model.clk_ser) begin
    logic word_low;
    word_low = !clk_word;
    #100;
    if (wake_takes >= 0) begin
      if (word_low)
        wake_takes++;
      if (wake_takes >= 1 && wake_takes <= STACK_WAKE && !lanes_parked())
        wake_unparked++;
      if (wake_takes >= 1 && resume_take < 0 && model.nrz !== 8'hff) begin
        resume_take = wake_takes;
        resume_word_low = word_low;
      end
    end
  end

  // USER WORDS
  // Every word is recorded as sent, and the received symbols are matched against that record at the one
  // offset where the first 64 agree.
  int         sent_count = 0;
  logic       nrz_sent [0:MAX_SYMBOLS-1];
  logic [1:0] pam_sent [0:MAX_SYMBOLS-1];
  logic       sending = 1'b0;
  logic [31:0] lfsr = 32'h1234_5678;

  always @(posedge clk_word) begin
    if (sending) begin
      #100;
      for (int k = 0; k < 16 && sent_count + k < MAX_SYMBOLS; k++) begin
        nrz_sent[sent_count + k] = nrz_word[k];
        pam_sent[sent_count + k] = {pam_word[2*k], pam_word[2*k+1]};
      end
      sent_count += 16;
      nrz_word = lfsr[15:0];
      for (int k = 0; k < 32; k++)
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      pam_word = lfsr;
      for (int k = 0; k < 32; k++)
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    end
  end

  function automatic int user_offset(input bit pam);
    int found, hits;
    found = -1;
    hits = 0;
    for (int offset = 0; offset + 64 <= sent_count; offset++) begin
      bit same;
      same = 1'b1;
      for (int k = 0; k < 64 && same; k++)
        same = pam ? pam_recorded[k] == pam_sent[offset + k] : nrz_recorded[k] == nrz_sent[offset + k];
      if (same) begin
        found = offset;
        hits++;
      end
    end
    return hits == 1 ? found : -1;
  endfunction

  task automatic user_word_run;
    int nrz_offset, pam_offset, nrz_wrong, pam_wrong, compared;
    write_register(MODE, 8'h0f);
    sending = 1'b1;
    words(16);
    recorded = 0;
    recording = 1'b1;
    words(USER_WORDS);
    recording = 1'b0;
    sending = 1'b0;
    nrz_offset = user_offset(1'b0);
    pam_offset = user_offset(1'b1);
    check_that(nrz_offset >= 0, "user words: NRZ received stream found among the words sent");
    check_that(pam_offset >= 0, "user words: PAM4 received stream found among the words sent");
    nrz_wrong = 0;
    pam_wrong = 0;
    compared = 0;
    if (nrz_offset >= 0 && pam_offset >= 0) begin
      for (int k = 0; k < recorded; k++) begin
        if (k + nrz_offset < sent_count && k + pam_offset < sent_count) begin
          nrz_wrong += nrz_recorded[k] != nrz_sent[k + nrz_offset];
          pam_wrong += pam_recorded[k] != pam_sent[k + pam_offset];
          compared++;
        end
      end
    end
    check_that(compared >= 16 * (USER_WORDS - 8), $sformatf("user words: %0d symbols compared", compared));
    check_that(nrz_wrong == 0, $sformatf("user words: %0d NRZ symbols wrong", nrz_wrong));
    check_that(pam_wrong == 0, $sformatf("user words: %0d PAM4 symbols wrong", pam_wrong));
    $display("user_symbols_compared = %0d", compared);
  endtask

  // PARKED LANES
  task automatic expect_parked(input logic nrz, input logic pam, input string what);
    int wrong;
    wrong = 0;
    words(8);
    recorded = 0;
    recording = 1'b1;
    words(32);
    recording = 1'b0;
    for (int k = 0; k < recorded; k++) begin
      if (nrz)
        wrong += nrz_recorded[k] != 1'b1;
      if (pam)
        wrong += pam_recorded[k] != 2'b10;
    end
    check_that(recorded > 400 && wrong == 0, $sformatf("%0s: %0d of %0d symbols off the park symbol", what, wrong, recorded));
  endtask

  // SEQUENCE
  logic [7:0] status;

  initial begin
    #19000 check_that(model.zq_en === 1'b0, "calibration powered down in reset");
    check_that(model.stack_en === 1'b0, "stack off in reset");
    #1000 rst_n = 1'b1;

    // calibration after reset release, then PRBS7 on both lanes
    begin
      int waited;
      waited = 0;
      status = '0;
      while (!(status[0] && !status[1]) && waited < OVERALL_TIMEOUT + 64) begin
        read_register(ZQ_STATUS, status);
        waited++;
      end
      check_that(status == DONE, $sformatf("calibration after reset: status %02h", status));
      check_that(wake_rises == 1 && wake_unparked == 0,
                 $sformatf("calibration after reset: stack on %0d times, %0d cycles unparked inside its wake",
                           wake_rises, wake_unparked));
      check_power(0, "calibration after reset");
      expect_codes(4'd6, 4'd8, "calibration after reset");
    end
    clear_checkers(1'b1, 1'b1);
    expect_clean_run(1'b1, 1'b1, RUN_WORDS, "PRBS7 after calibration");

    // the checker counts a single flipped decision
    flip_next = 1'b1;
    repeat (4) @(posedge rx_word_clock);
    check_that(nrz_errors == 3, $sformatf("one flipped NRZ bit counted as 3 misses, counted %0d", nrz_errors));

    // recalibration in the middle of PRBS7 on both lanes, from codes one step above the calibrated ones
    begin
      logic [5:0][3:0] calibrated, found;
      int cycles, waited, nrz_before, pam_before;
      read_codes(calibrated);
      for (int leg = 0; leg < 6; leg++)
        write_register(CODE + 4'(leg), {4'd0, calibrated[leg] + 4'd1});
      words(8);
      clear_checkers(1'b1, 1'b1);
      expect_clean_run(1'b1, 1'b1, 16, "PRBS7 on codes one step up");

      watching = 1'b1;
      calibrate(status, cycles);
      read_codes(found);
      check_that(status == DONE, $sformatf("recalibration in service: status %02h", status));
      check_that(found == calibrated, $sformatf("recalibration in service: codes %0s, calibrated after reset %0s",
                                                codes_text(found), codes_text(calibrated)));

      waited = 0;
      while (!(nrz_locked && pam_locked) && waited < 64) begin
        @(posedge rx_word_clock);
        waited++;
      end
      check_that(nrz_locked && pam_locked, "recalibration in service: checkers lock again");
      nrz_before = nrz_errors;
      pam_before = pam_errors;
      repeat (RUN_WORDS) @(posedge rx_word_clock);
      watching = 1'b0;
      check_that(nrz_locked && pam_locked && nrz_errors == nrz_before && pam_errors == pam_before,
                 $sformatf("recalibration in service: %0d NRZ and %0d PAM4 errors after the lanes resume",
                           nrz_errors - nrz_before, pam_errors - pam_before));
      check_that(lock_lost, "recalibration in service: both checkers lose lock while the lanes are parked");
      check_that(park_starts == 1 && resumes == 1,
                 $sformatf("recalibration in service: lanes park %0d times and resume %0d times", park_starts, resumes));
      check_that(split_words == 0, $sformatf("recalibration in service: %0d parks or resumes inside a word", split_words));
      check_that(lanes_apart == 0, $sformatf("recalibration in service: lanes apart in %0d cycles", lanes_apart));
      check_that(code_changes == 1 && exposed_changes == 0,
                 $sformatf("recalibration in service: %0d code changes, %0d with a lane running or idle",
                           code_changes, exposed_changes));
    end

    // PRBS31 on both lanes while running, a long run
    write_register(MODE, 8'h33);
    nrz_check_prbs31 = 1'b1;
    pam_check_prbs31 = 1'b1;
    words(8);
    clear_checkers(1'b1, 1'b1);
    expect_clean_run(1'b1, 1'b1, LONG_WORDS, "PRBS31 on both lanes");
    $display("prbs31_symbols_per_lane = %0d", 16 * LONG_WORDS);

    // NRZ parked, PAM4 runs on undisturbed
    write_register(MODE, 8'h32);
    expect_parked(1'b1, 1'b0, "NRZ disabled");
    check_that(model.stack_en === 1'b1, "NRZ disabled: stack on");
    check_that(pam_locked && pam_errors == 0, "NRZ disabled: PAM4 keeps running without errors");

    // NRZ back on PRBS7, then PAM4 parked
    write_register(MODE, 8'h23);
    nrz_check_prbs31 = 1'b0;
    words(8);
    clear_checkers(1'b1, 1'b0);
    expect_clean_run(1'b1, 1'b1, RUN_WORDS, "NRZ enabled again");
    write_register(MODE, 8'h01);
    pam_check_prbs31 = 1'b0;
    expect_parked(1'b0, 1'b1, "PAM4 disabled");
    check_that(nrz_locked && nrz_errors == 0, "PAM4 disabled: NRZ keeps running without errors");

    // both lanes off: the stack turns off and both far ends fall to zero
    write_register(MODE, 8'h00);
    words(16);
    check_that(model.stack_en === 1'b0, "both lanes disabled: stack off");
    check_that(nrz_far < 1e-3 && nrz_far > -1e-3 && pam_far < 1e-3 && pam_far > -1e-3,
           "both lanes disabled: far ends at zero");

    // NRZ alone turns the stack on, and both lanes stay parked through the wake
    write_register(MODE, 8'h01);
    check_that(model.stack_en === 1'b1, "NRZ enabled alone: stack on");
    words(STACK_WAKE + 8);
    check_that(wake_rises == 2 && wake_unparked == 0,
               $sformatf("NRZ enabled alone: %0d cycles unparked inside the wake", wake_unparked));
    check_that(resume_take == STACK_WAKE + 1 && resume_word_low,
               $sformatf("NRZ enabled alone: resumes with word %0d after the wake, on a word boundary", resume_take));
    clear_checkers(1'b1, 1'b0);
    expect_clean_run(1'b1, 1'b0, RUN_WORDS, "NRZ enabled alone after the wake");
    write_register(MODE, 8'h03);
    words(8);
    clear_checkers(1'b1, 1'b1);
    expect_clean_run(1'b1, 1'b1, RUN_WORDS, "both lanes enabled again");

    // user words on both lanes
    user_word_run();
    write_register(MODE, 8'h03);

    // a good calibration, then calibrations that fail and keep its codes
    good_calibration("calibration before the failures");
    failing_calibration(1e12, 2'd0, REF_LOW, "zq resistor open");
    failing_calibration(200.0, 2'd3, TIMEOUT, "comparator never ready");
    failing_calibration(0.0, 2'd0, REF_HIGH, "zq resistor shorted");
    failing_calibration(260.0, 2'd0, REF_LOW, "zq resistor 260 ohm");
    stuck_comparator(2'd2, "comparator stuck at 1");
    stuck_comparator(2'd1, "comparator stuck at 0");
    good_calibration("recalibration after the failures");

    // the lanes run again after calibration
    words(8);
    clear_checkers(1'b1, 1'b1);
    expect_clean_run(1'b1, 1'b1, RUN_WORDS, "PRBS7 after the last calibration");

    check_that(assertion_failures == 0, $sformatf("%0d model assertions failed", assertion_failures));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
