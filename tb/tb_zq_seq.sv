`timescale 1ns / 1ps

// SEQUENCER WITH ITS CODE REGISTERS AND PROTOCOL MONITOR
module zq_harness #(
  parameter int OVERALL_TIMEOUT = 4096
) (
  input  logic clk,
  input  logic rst_n
);
  localparam int WAKE_CYCLES = 256;
  localparam int SETTLE_CYCLES = 4;
  localparam real PERIOD = 8.0;

  logic            start = 1'b0;
  logic [5:0][3:0] codes = {6{4'd8}};
  logic [2:0]      zq_sel;
  logic [3:0]      zq_code;
  logic            zq_swap;
  logic            zq_strobe;
  logic            zq_en;
  logic            zq_out;
  logic            zq_ready;
  logic            codes_write;
  logic [5:0][3:0] codes_out;
  logic            busy;
  logic            done;
  logic            ref_low;
  logic            ref_high;
  logic            timeout;
  logic [5:0]      zq_end;

  zq_seq #(.WAKE_CYCLES(WAKE_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES), .STEP_TIMEOUT(16),
           .OVERALL_TIMEOUT(OVERALL_TIMEOUT)) sequencer (
    .clk (clk), .rst_n (rst_n), .start (start), .codes_in (codes),
    .zq_sel (zq_sel), .zq_code (zq_code), .zq_swap (zq_swap), .zq_strobe (zq_strobe), .zq_en (zq_en),
    .zq_out (zq_out), .zq_ready (zq_ready),
    .codes_write (codes_write), .codes_out (codes_out), .busy (busy), .done (done),
    .ref_low (ref_low), .ref_high (ref_high), .timeout (timeout), .zq_end (zq_end)
  );

  comparator_model comparator (
    .sel (zq_sel), .code (zq_code), .swap (zq_swap), .strobe (zq_strobe),
    .out (zq_out), .ready (zq_ready)
  );

  always @(posedge clk)
    if (codes_write)
      codes <= codes_out;

  // MONITOR
  int       decisions = 0;
  int       writes = 0;
  int       violations = 0;
  realtime  last_change = 0.0;
  realtime  woke_at = 0.0;
  logic [2:0] previous_sel;
  logic [3:0] previous_code;

  always @(zq_sel or zq_code or zq_swap) begin
    last_change = $realtime;
    #0.01;
    if (zq_strobe) begin
      violations++;
      $display("FAIL %m: comparator inputs moved with the strobe high at %0t", $realtime);
    end
  end

  always @(posedge zq_en)
    woke_at = $realtime;

  // The codes must change while busy, so that the lanes are still parked.
  always @(posedge clk)
    if (codes_write) begin
      writes++;
      #1;
      if (!busy) begin
        violations++;
        $display("FAIL %m: codes taken with busy low at %0t", $realtime);
      end
    end

  // The calibration circuits are powered from the start to done, and never while idle.
  always @(negedge clk)
    if (rst_n && zq_en !== busy) begin
      violations++;
      $display("FAIL %m: zq_en %b with busy %b at %0t", zq_en, busy, $realtime);
    end

  // Decisions come in pairs on one code, swap 0 then swap 1, with the reference checks first.
  always @(posedge zq_strobe) begin
    if (zq_en !== 1'b1 || $realtime - woke_at < WAKE_CYCLES * PERIOD - 0.01
        || (decisions == 0 && $realtime - woke_at > (WAKE_CYCLES + SETTLE_CYCLES + 2) * PERIOD)) begin
      violations++;
      $display("FAIL %m: strobe %0.2f ns after zq_en rose", $realtime - woke_at);
    end
    if ($realtime - last_change < SETTLE_CYCLES * PERIOD - 0.01) begin
      violations++;
      $display("FAIL %m: strobe %0.2f ns after the inputs moved", $realtime - last_change);
    end
    if (zq_swap != decisions[0])
      violations++;
    if (decisions[0] && (zq_sel != previous_sel || zq_code != previous_code))
      violations++;
    if (decisions < 2 && zq_sel != 3'd6)
      violations++;
    else if (decisions >= 2 && decisions < 4 && zq_sel != 3'd7)
      violations++;
    else if (decisions >= 4 && (zq_sel > 3'd5 || (decisions > 4 && previous_sel <= 3'd5 && zq_sel < previous_sel)))
      violations++;
    previous_sel = zq_sel;
    previous_code = zq_code;
    decisions++;
  end

  int started_at = 0;
  int cycle = 0;

  always @(posedge clk)
    cycle++;

  // Runs one calibration and returns the clock cycles from start to done.
  task automatic run(output int cycles);
    decisions = 0;
    writes = 0;
    @(negedge clk);
    start = 1'b1;
    started_at = cycle;
    @(negedge clk);
    start = 1'b0;
    while (!done && cycle - started_at < 3 * OVERALL_TIMEOUT)
      @(negedge clk);
    cycles = cycle - started_at;
  endtask
endmodule

module tb_zq_seq;
  localparam int OVERALL = 4096;
  localparam int SHORT_OVERALL = 512;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #4 clk = ~clk;

  zq_harness #(.OVERALL_TIMEOUT(OVERALL)) main (.clk (clk), .rst_n (rst_n));
  zq_harness #(.OVERALL_TIMEOUT(SHORT_OVERALL)) short_run (.clk (clk), .rst_n (rst_n));

  // TIME-OUT AROUND THE LAST DECISION
  // A full run from codes 8 decides for the last time on its 673rd clock, so these overall time-outs fall
  // on either side of that decision and of the clock on which its codes are taken.
  localparam int EDGE_FIRST = 671;
  localparam int EDGE_RUNS = 6;

  event            edge_start;
  int              edge_finished = 0;
  int              edge_cycles [EDGE_RUNS];
  int              edge_writes [EDGE_RUNS];
  int              edge_violations [EDGE_RUNS];
  bit              edge_timed_out [EDGE_RUNS];
  logic [5:0][3:0] edge_codes [EDGE_RUNS];

  for (genvar n = 0; n < EDGE_RUNS; n++) begin : edge_run
    zq_harness #(.OVERALL_TIMEOUT(EDGE_FIRST + n)) harness (.clk (clk), .rst_n (rst_n));

    initial begin
      int cycles;
      @(edge_start);
      harness.codes = {6{4'd8}};
      harness.comparator.set_trips(6.4, 9.3, 3.7, 12.2, 7.6, 10.1);
      harness.comparator.offset = 0.25;
      harness.run(cycles);
      edge_cycles[n] = cycles;
      edge_writes[n] = harness.writes;
      edge_violations[n] = harness.violations;
      edge_timed_out[n] = harness.timeout;
      edge_codes[n] = harness.codes;
      edge_finished++;
    end
  end

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // REFERENCE RESULT
  // Worked out over every code at once rather than by following the search.
  function automatic int votes_at(input real trip, input real offset, input int code);
    real error;
    error = trip - real'(code);
    return int'(error + offset > 0.0) + int'(!(-error + offset > 0.0));
  endfunction

  task automatic expected_code(input real trip, input real offset, output int centre, output bit at_end);
    int low;
    int high;
    low = -1;
    high = 16;
    for (int code = 0; code < 16; code++) begin
      if (votes_at(trip, offset, code) == 2)
        low = code;
      if (votes_at(trip, offset, 15 - code) == 0)
        high = 15 - code;
    end
    at_end = low < 0 || high > 15;
    centre = (low + high + 1) / 2;
    if (centre > 15)
      centre = 15;
  endtask

  real trips [6];
  logic [5:0][3:0] expected;
  logic [5:0] expected_end;

  task automatic expect_from_trips(input real offset);
    bit at_end;
    int centre;
    for (int k = 0; k < 6; k++) begin
      expected_code(trips[k], offset, centre, at_end);
      expected[k] = 4'(centre);
      expected_end[k] = at_end;
    end
  endtask

  function automatic string codes_text(input logic [5:0][3:0] value);
    return $sformatf("%0d %0d %0d %0d %0d %0d", value[0], value[1], value[2], value[3], value[4], value[5]);
  endfunction

  task automatic set_main(input real offset, input int mode);
    main.comparator.set_trips(trips[0], trips[1], trips[2], trips[3], trips[4], trips[5]);
    main.comparator.offset = offset;
    main.comparator.mode = mode;
    main.comparator.low_error = -5.0;
    main.comparator.high_error = -5.0;
    main.comparator.decide_ns = 2.0;
    main.comparator.ready_limit = -1;
    main.comparator.answered = 0;
  endtask

  // Checks the status, the written codes and the end of one finished run. A failed reference check or a
  // time-out writes nothing, and every other run writes its codes once.
  task automatic check_result(input string name, input logic [5:0][3:0] codes, input bit low, input bit high,
                              input bit timed_out, input logic [5:0] ends, input int cycles, input int limit);
    $display("%s: %0d decisions in %0d cycles", name, main.decisions, cycles);
    check({name, ": done and idle"}, main.done && !main.busy && !main.zq_strobe);
    check({name, $sformatf(": %0d code writes", main.writes)}, main.writes == (low || high || timed_out ? 0 : 1));
    check({name, ": powered down"}, !main.zq_en);
    check({name, $sformatf(": codes %s, expected %s", codes_text(main.codes), codes_text(codes))},
          main.codes == codes);
    check({name, $sformatf(": flags low %b high %b timeout %b", main.ref_low, main.ref_high, main.timeout)},
          main.ref_low == low && main.ref_high == high && main.timeout == timed_out);
    check({name, $sformatf(": end bits %b, expected %b", main.zq_end, ends)}, main.zq_end == ends);
    check({name, $sformatf(": %0d cycles within %0d", cycles, limit)}, cycles <= limit);
  endtask

  int cycles;
  int short_cycles;

  initial begin
    repeat (3) @(posedge clk);
    check("powered down in reset", main.zq_en === 1'b0 && short_run.zq_en === 1'b0);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // TRIP CODES INSIDE THE RANGE
    // Unequal trips per leg type, so a swapped order of legs or codes shows.
    trips = '{6.4, 9.3, 3.7, 12.2, 7.6, 10.1};

    set_main(0.25, 0);
    main.run(cycles);
    expect_from_trips(0.25);
    check_result("small offset", expected, 0, 0, 0, '0, cycles, OVERALL);
    check("small offset: typed codes", main.codes == {4'd10, 4'd8, 4'd12, 4'd4, 4'd10, 4'd7});

    // Each code is visited once, two decisions a code and four for the reference.
    check("small offset: decision count", main.decisions == 4 + 2 * (3 + 3 + 6 + 6 + 2 + 4));

    // A second run starts on the codes found and needs two codes per leg type, three where the
    // band holds a code.
    main.run(cycles);
    check_result("second run", expected, 0, 0, 0, '0, cycles, OVERALL);
    check($sformatf("second run: %0d decisions", main.decisions), main.decisions == 4 + 2 * (2 + 2 + 2 + 3 + 2 + 3));

    // OFFSET CANCELS
    // With 2.3 LSB of offset a single decision would end 2 codes off the trip.
    for (int sign = 0; sign < 2; sign++) begin
      real offset;
      bit close;
      string name;
      offset = sign ? -2.3 : 2.3;
      name = $sformatf("offset %0.1f", offset);
      main.codes = {6{4'd8}};
      set_main(offset, 0);
      main.run(cycles);
      expect_from_trips(offset);
      check_result(name, expected, 0, 0, 0, '0, cycles, OVERALL);
      close = 1'b1;
      for (int k = 0; k < 6; k++)
        close &= trips[k] - real'(main.codes[k]) < 1.0 && real'(main.codes[k]) - trips[k] < 1.0;
      check({name, ": every code within 1 LSB of its trip"}, close);
    end

    // A start inside the offset band must find the same band.
    main.codes = {4'd10, 4'd8, 4'd12, 4'd4, 4'd9, 4'd6};
    set_main(2.3, 0);
    main.run(cycles);
    expect_from_trips(2.3);
    check_result("start inside the band", expected, 0, 0, 0, '0, cycles, OVERALL);

    // SEARCH ENDS
    trips = '{17.5, -2.0, 3.7, 15.9, -0.6, 0.4};
    main.codes = {6{4'd8}};
    set_main(0.2, 0);
    main.run(cycles);
    check_result("trips beyond both ends", {4'd1, 4'd0, 4'd15, 4'd4, 4'd0, 4'd15}, 0, 0, 0, 6'b011011,
                 cycles, OVERALL);

    // STUCK COMPARATOR
    // The two decisions always disagree, so the band covers every code and its centre is 8.
    trips = '{6.4, 9.3, 3.7, 12.2, 7.6, 10.1};
    for (int stuck = 1; stuck <= 2; stuck++) begin
      string name;
      name = stuck == 1 ? "comparator stuck at 1" : "comparator stuck at 0";
      main.codes = {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2};
      set_main(0.0, stuck);
      main.run(cycles);
      check_result(name, {6{4'd8}}, 0, 0, 0, 6'b111111, cycles, OVERALL);
    end

    // NO READY
    // A time-out keeps the codes that the run started from.
    main.codes = {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2};
    set_main(0.25, 3);
    main.run(cycles);
    check_result("no ready", {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2}, 0, 0, 1, '0, cycles,
                 main.WAKE_CYCLES + 4 + 16 + 4);
    check("no ready: one decision tried", main.decisions == 1);

    // Ready stops after eight decisions, inside the search of the first leg type.
    main.codes = {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2};
    set_main(0.25, 0);
    main.comparator.ready_limit = 8;
    main.run(cycles);
    check_result("ready stops", {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2}, 0, 0, 1, '0, cycles, OVERALL);
    check("ready stops: on the ninth decision", main.decisions == 9);

    // Ready stops in the search of the third leg type, after two codes were found.
    main.codes = {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2};
    set_main(0.25, 0);
    main.comparator.ready_limit = 30;
    main.run(cycles);
    check_result("ready stops in the third leg", {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2}, 0, 0, 1, '0, cycles,
                 OVERALL);
    check($sformatf("ready stops in the third leg: %0d decisions", main.decisions),
          main.decisions == 31 && main.zq_sel == 3'd2);

    // REFERENCE CHECK
    main.codes = {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2};
    set_main(0.25, 0);
    main.comparator.low_error = 4.0;
    main.run(cycles);
    check_result("reference low", {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2}, 1, 0, 0, '0, cycles, OVERALL);
    check("reference low: only the reference decided", main.decisions == 4);

    main.codes = {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2};
    set_main(-0.3, 0);
    main.comparator.high_error = 4.0;
    main.run(cycles);
    check_result("reference high", {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2}, 0, 1, 0, '0, cycles, OVERALL);
    check("reference high: only the reference decided", main.decisions == 4);

    // A current inside the offset band of a limit is not flagged.
    main.codes = {6{4'd8}};
    set_main(0.25, 0);
    main.comparator.low_error = 0.1;
    main.comparator.high_error = -0.1;
    main.run(cycles);
    expect_from_trips(0.25);
    check_result("reference inside the offset band", expected, 0, 0, 0, '0, cycles, OVERALL);

    // SLOW COMPARATOR AND OVERALL TIME-OUT
    // Ready after 80 ns stays inside the step time-out, but the short sequencer runs out of time.
    main.codes = {6{4'd8}};
    set_main(0.25, 0);
    main.comparator.decide_ns = 80.0;
    short_run.codes = {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2};
    short_run.comparator.set_trips(trips[0], trips[1], trips[2], trips[3], trips[4], trips[5]);
    short_run.comparator.offset = 0.25;
    short_run.comparator.decide_ns = 80.0;
    fork
      main.run(cycles);
      short_run.run(short_cycles);
    join
    check_result("slow comparator", expected, 0, 0, 0, '0, cycles, OVERALL);
    check("slow comparator: longer than the short time-out", cycles > SHORT_OVERALL);
    check("overall time-out: flag and the codes it started from",
          short_run.done && short_run.timeout && !short_run.busy && short_run.writes == 0
          && short_run.codes == {4'd3, 4'd12, 4'd5, 4'd10, 4'd7, 4'd2});
    check($sformatf("overall time-out: %0d cycles within %0d", short_cycles, SHORT_OVERALL),
          short_cycles <= SHORT_OVERALL + 2);

    // A run that times out writes nothing, even on the clock of its last decision, and one that does not
    // writes its codes once. Both end within the overall time-out.
    trips = '{6.4, 9.3, 3.7, 12.2, 7.6, 10.1};
    expect_from_trips(0.25);
    -> edge_start;
    wait (edge_finished == EDGE_RUNS);
    begin
      int timed_out;
      timed_out = 0;
      for (int n = 0; n < EDGE_RUNS; n++) begin
        string name;
        name = $sformatf("overall time-out %0d", EDGE_FIRST + n);
        $display("%s: timeout %b, %0d writes, %0d cycles", name, edge_timed_out[n], edge_writes[n], edge_cycles[n]);
        timed_out += edge_timed_out[n];
        if (edge_timed_out[n])
          check({name, ": nothing written"}, edge_writes[n] == 0 && edge_codes[n] == {6{4'd8}});
        else
          check({name, ": codes written once"}, edge_writes[n] == 1 && edge_codes[n] == expected);
        check({name, ": done in time"}, edge_cycles[n] <= EDGE_FIRST + n + 1);
        check({name, ": protocol"}, edge_violations[n] == 0);
      end
      check($sformatf("overall time-out around the last decision: %0d of %0d timed out", timed_out, EDGE_RUNS),
            timed_out == 3);
    end

    // RESET DURING CALIBRATION
    main.codes = {6{4'd8}};
    set_main(0.25, 0);
    fork
      main.run(cycles);
      begin
        repeat (100) @(posedge clk);
        #1 rst_n = 1'b0;
        #1 check("reset during calibration: idle and powered down at once",
                 !main.busy && !main.done && !main.zq_strobe && !main.timeout && !main.zq_en);
        #20 rst_n = 1'b1;
      end
    join_any
    disable fork;
    repeat (3) @(posedge clk);
    main.run(cycles);
    check_result("run after reset", expected, 0, 0, 0, '0, cycles, OVERALL);

    check("protocol of every decision", main.violations == 0 && short_run.violations == 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end
endmodule
