// Real-number model of the transmitter around the product logic, from its symbol lines to the far-end termination.
`timescale 1ps/1fs

module tx_model #(
  parameter bit STACK_HOLD      = 1'b1,
  parameter int STACK_WAKE      = 256,
  parameter int WAKE_CYCLES     = 256,
  parameter int SETTLE_CYCLES   = 4,
  parameter int STEP_TIMEOUT    = 16,
  parameter int OVERALL_TIMEOUT = 4096
) (
  input  logic        rst_n,
  input  logic [15:0] nrz_word,
  input  logic [31:0] pam_word,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic        clk_word,
  input  real         zq_ohm,            // bench reference resistor, 1e12 for an open pin
  input  logic [1:0]  comparator_fault,  // 0 none, 1 stuck at 0, 2 stuck at 1, 3 never ready
  output real         nrz_far,           // far-end differential, V
  output real         pam_far,
  output logic        sample_strobe,     // rises at the receiver's sampling phase of every UI
  output real         pam_threshold,     // receiver threshold between the inner and outer levels, V
  output int          assertion_failures
);
  localparam int UI_PS     = 500;
  localparam int MAX_STEPS = 100;
  localparam int MAX_TAPS  = 80;
  localparam int LEGS      = 6;

  // PARAMETERS FROM BLOCK SIMULATIONS
  real vdd;
  real channel_series;                   // DC resistance of package and trace, both lines
  real leg_ohm [0:LEGS-1][0:15];         // nrz_up, nrz_dn, hsd_up, hsd_dn, lsd_src, lsd_snk
  real rail_dc [0:2];                    // VM, VR1, VR2 at their DC load
  real rail_ohm [0:2];                   // peak output impedance of each regulator
  real rail_tau [0:2];                   // s, decoupling pole
  real rail_loop_tau [0:2];              // s, loop recovery below the impedance peak
  real symbol_load [0:2][0:3];           // load of each rail by PAM4 symbol {msb, lsb}, from the stack's DC deck
  logic symbol_load_given;               // the stack's DC deck was read
  real transition_charge [0:2][0:15];    // C drawn from each rail by a PAM4 transition {from, to} beyond DC
  real nrz_charge [0:2][0:1];            // C drawn from each rail by an NRZ edge to 0 or 1
  real pulse [0:1][0:MAX_TAPS*MAX_STEPS-1];  // far-end pulse per volt of DC level, NRZ and PAM4
  real zq_low_amp, zq_high_amp, zq_short_amp, comparator_offset;
  int  steps, taps, sample_step;
  logic fast;                            // only the sampling phase is computed
  int  wave_file;
  real wave_start;

  task automatic read_parameters;
    string path;
    integer file, count, index, code;
    real value;
    reg [8*24-1:0] key;
    if (!$value$plusargs("params=%s", path))
      path = "model_params.txt";
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model: cannot open %0s", path);
      $fatal(1);
    end
    steps = 0;
    taps = 0;
    symbol_load_given = 1'b0;
    for (int k = 0; k < 3; k++) begin
      for (int c = 0; c < 16; c++)
        transition_charge[k][c] = 0.0;
      nrz_charge[k][0] = 0.0;
      nrz_charge[k][1] = 0.0;
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %d %d %f\n", key, index, code, value);
      if (count != 4) begin
        $display("model: unreadable line in %0s", path);
        $fatal(1);
      end
      case (key)
        "vdd":               vdd = value;
        "channel_series":    channel_series = value;
        "leg":               leg_ohm[index][code] = value;
        "rail_dc":           rail_dc[index] = value;
        "rail_ohm":          rail_ohm[index] = value;
        "rail_tau":          rail_tau[index] = value;
        "rail_loop_tau":     rail_loop_tau[index] = value;
        "symbol_load": begin
          symbol_load[index][code] = value;
          symbol_load_given = 1'b1;
        end
        "transition_charge": transition_charge[index][code] = value;
        "nrz_charge":        nrz_charge[index][code] = value;
        "steps":             steps = int'(value);
        "taps":              taps = int'(value);
        "sample_step":       sample_step = int'(value);
        "pulse": begin
          if (code < 0 || code > 1 || index < 0 || index >= MAX_TAPS * MAX_STEPS) begin
            $display("model: pulse sample %0d of lane %0d out of range in %0s", index, code, path);
            $fatal(1);
          end
          pulse[code][index] = value;
        end
        "zq_low_amp":        zq_low_amp = value;
        "zq_high_amp":       zq_high_amp = value;
        "zq_short_amp":      zq_short_amp = value;
        "comparator_offset": comparator_offset = value;
        default: begin
          $display("model: unknown key %0s in %0s", key, path);
          $fatal(1);
        end
      endcase
    end
    $fclose(file);
    if (steps < 1 || steps > MAX_STEPS || UI_PS % steps != 0 || taps < 1 || taps > MAX_TAPS) begin
      $display("model: steps %0d and taps %0d out of range", steps, taps);
      $fatal(1);
    end
    for (int k = 0; k < 3; k++)
      if (!(rail_tau[k] > 0.0 && rail_loop_tau[k] > rail_tau[k])) begin
        $display("model: rail %0d needs 0 < rail_tau < rail_loop_tau", k);
        $fatal(1);
      end
  endtask

  // CLOCKS
  // clk_ser rises 2 ns before clk_word, as the divider chain gives it.
  logic clk_ser = 1'b0;
  initial clk_word = 1'b0;
  always #2000 clk_ser = ~clk_ser;
  always #4000 clk_word = ~clk_word;

  // LOGIC
  logic [2:0] zq_sel;
  logic [3:0] zq_code;
  logic       zq_swap, zq_strobe, zq_en, zq_out, zq_ready;
  logic [7:0] nrz, pam_msb, pam_lsb;
  logic [3:0] code_nrz_up, code_nrz_dn, code_hsd_up, code_hsd_dn, code_lsd_src, code_lsd_snk;
  logic [2:0] load_code, mid_code;      // load_code drives nothing, S1 and S2 follow the leg codes
  logic       stack_en;

  tx_logic #(
    .STACK_HOLD      (STACK_HOLD),
    .STACK_WAKE      (STACK_WAKE),
    .WAKE_CYCLES     (WAKE_CYCLES),
    .SETTLE_CYCLES   (SETTLE_CYCLES),
    .STEP_TIMEOUT    (STEP_TIMEOUT),
    .OVERALL_TIMEOUT (OVERALL_TIMEOUT)
  ) logic_top (.*);

  // 8:4, 4:2 AND FINAL STAGES
  // The symbols launched on one clk_ser edge are taken on the next and sent over the following 4 ns.
  logic [7:0] nrz_taken, msb_taken, lsb_taken;
  logic       stack_taken;

  always @(posedge clk_ser) begin
    nrz_taken   <= nrz;
    msb_taken   <= pam_msb;
    lsb_taken   <= pam_lsb;
    stack_taken <= stack_en;
  end

  // DRIVER LEVELS
  function automatic real divider(input real span, input real up_ohm, input real down_ohm);
    return span * 100.0 / (up_ohm + down_ohm + channel_series + 100.0);
  endfunction

  real rail [0:2];  // VM, VR1, VR2 with droop
  real nrz_level, pam_level;
  real rail_load [0:2];
  real rail_settled [0:2];  // load that each loop has settled to
  logic       last_nrz = 1'b0;
  logic [1:0] last_pam = 2'b00;
  logic       last_on = 1'b0;
  bit  loops_started;       // the loops start settled to the first symbol that the stack conducts

  task automatic drive_symbol(input logic nrz_bit, input logic msb, input logic lsb, input logic on);
    real nrz_amp, outer_amp, inner_amp, i_nrz, i_hsd, i_lsd, i_s1, i_s2;
    real outer_load [0:2];
    real inner_load [0:2];
    nrz_amp   = divider(vdd - rail[0], leg_ohm[0][code_nrz_up], leg_ohm[1][code_nrz_dn]);
    outer_amp = divider(rail[0], leg_ohm[2][code_hsd_up], leg_ohm[3][code_hsd_dn]);
    inner_amp = divider(rail[1] - rail[2], leg_ohm[4][code_lsd_src], leg_ohm[5][code_lsd_snk]);
    check(nrz_amp > 0.0 && inner_amp > 0.0 && outer_amp > inner_amp, "driver levels out of order");

    // S1 copies the LSD path and S2 the HSD path at the rails' DC values, so neither follows the droop
    i_nrz = nrz_amp / 100.0;
    i_hsd = outer_amp / 100.0;
    i_lsd = inner_amp / 100.0;
    i_s1  = divider(rail_dc[1] - rail_dc[2], leg_ohm[4][code_lsd_src], leg_ohm[5][code_lsd_snk]) / 100.0;
    i_s2  = divider(rail_set(0), leg_ohm[2][code_hsd_up], leg_ohm[3][code_hsd_dn]) / 100.0;

    // loads of VM, VR1 and VR2, positive when the regulator sources (VR2 sinks the VR1 current)
    outer_load[0] = i_hsd + i_s1 - i_nrz;
    outer_load[1] = i_s1;
    inner_load[0] = i_s2 + i_lsd - i_nrz;
    inner_load[1] = i_lsd;
    outer_load[2] = outer_load[1];
    inner_load[2] = inner_load[1];

    nrz_level = nrz_bit ? nrz_amp : -nrz_amp;
    case ({msb, lsb})
      2'b00: pam_level = -outer_amp;
      2'b01: pam_level = -inner_amp;
      2'b11: pam_level = inner_amp;
      default: pam_level = outer_amp;
    endcase
    for (int k = 0; k < 3; k++)
      rail_load[k] = msb == lsb ? inner_load[k] : outer_load[k];

    // The stack's own symbol currents replace the estimate above, and each transition adds the charge that
    // the stack draws while its legs switch, spread over the UI.
    if (symbol_load_given)
      for (int k = 0; k < 3; k++)
        rail_load[k] = symbol_load[k][{msb, lsb}];
    if (last_on)
      for (int k = 0; k < 3; k++)
        rail_load[k] += (transition_charge[k][{last_pam, msb, lsb}]
                         + (nrz_bit != last_nrz ? nrz_charge[k][nrz_bit] : 0.0)) / (UI_PS * 1e-12);
    last_nrz = nrz_bit;
    last_pam = {msb, lsb};
    last_on  = on;

    if (!on) begin
      nrz_level = 0.0;
      pam_level = 0.0;
      for (int k = 0; k < 3; k++)
        rail_load[k] = 0.0;
    end
  endtask

  // REGULATOR DROOP
  // Each output impedance is a band-pass around its peak: the decoupling above it (rail_tau) and the loop
  // below it (rail_loop_tau). The droop follows the load's departure from the load that the loop has settled
  // to, so a lane that leaves a constant symbol droops by the step in its mean load for about rail_loop_tau.
  // The midpoint code moves VM by one ladder unit, VDD/96, per step from code 4.
  function automatic real rail_set(input int k);
    return k == 0 ? rail_dc[0] + vdd * (real'(mid_code) - 4.0) / 96.0 : rail_dc[k];
  endfunction

  task automatic update_rails(input logic on);
    real alpha, recovery, target;
    for (int k = 0; k < 3; k++) begin
      if (!loops_started)
        rail_settled[k] = rail_load[k];
      recovery = 1.0 - $exp(-UI_PS * 1e-12 / rail_loop_tau[k]);
      rail_settled[k] = rail_settled[k] + recovery * (rail_load[k] - rail_settled[k]);
      alpha = 1.0 - $exp(-UI_PS * 1e-12 / rail_tau[k]);
      target = rail_set(k) - (k == 2 ? -1.0 : 1.0) * rail_ohm[k] * (rail_load[k] - rail_settled[k]);
      rail[k] = rail[k] + alpha * (target - rail[k]);
    end
    loops_started = loops_started || on;
    check(vdd > rail[0] && rail[0] > rail[1] && rail[1] > rail[2] && rail[2] > 0.0, "rails out of order");
  endtask

  // CHANNELS
  real nrz_history [0:MAX_TAPS-1];
  real pam_history [0:MAX_TAPS-1];

  function automatic real far_end(input int step, input bit pam);
    real sum;
    sum = 0.0;
    for (int m = 0; m < taps; m++)
      sum += (pam ? pam_history[m] : nrz_history[m]) * pulse[pam][m * steps + step];
    return sum;
  endfunction

  // SYMBOL STREAM
  // Symbols start 250 ps after a clk_ser edge, so no symbol boundary coincides with a clock edge.
  int symbol_count;

  initial begin
    read_parameters();
    fast = $test$plusargs("fast");
    wave_file = 0;
    if ($test$plusargs("wave")) begin
      wave_file = $fopen("model_wave.txt", "w");
      $fwrite(wave_file, "time nrz_far pam_far\n");
      if (!$value$plusargs("wave_start=%f", wave_start))
        wave_start = 1.0;
    end
    loops_started = 1'b0;
    for (int k = 0; k < 3; k++) begin
      rail[k] = rail_dc[k];
      rail_settled[k] = 0.0;
    end
    for (int m = 0; m < MAX_TAPS; m++) begin
      nrz_history[m] = 0.0;
      pam_history[m] = 0.0;
    end
    assertion_failures = 0;
    sample_strobe = 1'b0;
    nrz_far = 0.0;
    pam_far = 0.0;
    pam_threshold = 0.0;
    symbol_count = 0;

    #2250;
    forever begin
      int slot;
      slot = symbol_count % 8;
      drive_symbol(nrz_taken[slot], msb_taken[slot], lsb_taken[slot], stack_taken === 1'b1);
      update_rails(stack_taken === 1'b1);
      for (int m = MAX_TAPS - 1; m > 0; m--) begin
        nrz_history[m] = nrz_history[m - 1];
        pam_history[m] = pam_history[m - 1];
      end
      nrz_history[0] = nrz_level;
      pam_history[0] = pam_level;
      symbol_count++;
      sample_strobe = 1'b0;

      if (fast) begin
        #(sample_step * UI_PS / steps);
        nrz_far = far_end(sample_step, 0);
        pam_far = far_end(sample_step, 1);
        check_far_end();
        strobe_receiver();
        #(UI_PS - sample_step * UI_PS / steps);
      end else begin
        for (int step = 0; step < steps; step++) begin
          nrz_far = far_end(step, 0);
          pam_far = far_end(step, 1);
          check_far_end();
          if (wave_file != 0 && $realtime * 1e-12 >= wave_start)
            $fwrite(wave_file, "%.6e %.6e %.6e\n", $realtime * 1e-12, nrz_far, pam_far);
          if (step == sample_step)
            strobe_receiver();
          else
            sample_strobe = 1'b0;
          #(UI_PS / steps);
        end
      end
    end
  end

  task automatic strobe_receiver;
    real inner_mean, outer_mean, cursor;
    inner_mean = divider(rail_dc[1] - rail_dc[2], leg_ohm[4][code_lsd_src], leg_ohm[5][code_lsd_snk]);
    outer_mean = divider(rail_set(0), leg_ohm[2][code_hsd_up], leg_ohm[3][code_hsd_dn]);
    cursor = 0.0;
    for (int m = 0; m < taps; m++)
      if (pulse[1][m * steps + sample_step] > cursor)
        cursor = pulse[1][m * steps + sample_step];
    pam_threshold = (inner_mean + outer_mean) / 2.0 * cursor;
    sample_strobe = 1'b1;
  endtask

  // ASSERTIONS
  task automatic check(input bit condition, input string message);
    if (!condition) begin
      assertion_failures++;
      if (assertion_failures <= 10)
        $error("model: %0s at %0t", message, $realtime);
    end
  endtask

  // The far end is a divided copy of the stack's rails, so it can never leave them.
  task automatic check_far_end;
    check(nrz_far < vdd / 2 && nrz_far > -vdd / 2, "NRZ far end outside the rails");
    check(pam_far < vdd / 2 && pam_far > -vdd / 2, "PAM4 far end outside the rails");
  endtask

  // Icarus 13 reports $isunknown of a concatenation wrongly, so the reduction is used.
  always @(posedge clk_ser)
    if (rst_n)
      check((^{nrz, pam_msb, pam_lsb, stack_en}) !== 1'bx, "unknown symbol line");

  // REPLICAS AND COMPARATOR
  // The replica carries the mirrored zq current (a third of it for the LSD legs) through four times the leg's
  // resistance, and its drop is compared with a quarter of the leg's own rails.
  real zq_amp, zq_signal;

  function automatic real replica_signal(input logic [2:0] sel, input logic [3:0] code);
    real span, share;
    zq_amp = zq_ohm <= 0.0 ? zq_short_amp : vdd / 8.0 / zq_ohm;
    if (zq_amp > zq_short_amp)
      zq_amp = zq_short_amp;
    case (sel)
      3'd0, 3'd1: span = vdd - rail_set(0);
      3'd2, 3'd3: span = rail_set(0);
      default:    span = rail_dc[1] - rail_dc[2];
    endcase
    share = sel == 3'd4 || sel == 3'd5 ? 1.0 / 3.0 : 1.0;
    case (sel)
      3'd6:    return (zq_low_amp - zq_amp) * 200.0;
      3'd7:    return (zq_amp - zq_high_amp) * 200.0;
      default: return zq_amp * share * 4.0 * leg_ohm[sel][code] - span / 4.0;
    endcase
  endfunction

  int trace_file;

  initial begin
    zq_out = 1'b0;
    zq_ready = 1'b0;
    trace_file = 0;
    if ($test$plusargs("trace")) begin
      trace_file = $fopen("model_trace.txt", "w");
      $fwrite(trace_file, "time sel code swap out\n");
    end
  end

  // The decision takes 300 ps after the strobe rises, and precharge clears both outputs.
  always @(posedge zq_strobe) begin
    zq_signal = replica_signal(zq_sel, zq_code);
    #300;
    if (zq_strobe) begin
      case (comparator_fault)
        2'd1:    zq_out = 1'b0;
        2'd2:    zq_out = 1'b1;
        default: zq_out = (zq_swap ? -zq_signal : zq_signal) + comparator_offset > 0.0;
      endcase
      zq_ready = comparator_fault != 2'd3;
      if (trace_file != 0)
        $fwrite(trace_file, "%.6e %0d %0d %0d %0d\n", $realtime * 1e-12, zq_sel, zq_code, zq_swap, zq_out);
    end
  end

  always @(negedge zq_strobe) begin
    zq_out = 1'b0;
    zq_ready = 1'b0;
  end

  always @(zq_sel or zq_code or zq_swap)
    if (zq_strobe === 1'b1)
      check(0, "replica selection changed while the comparator evaluates");

  // The replicas and zq_bias must be powered, and awake for WAKE_CYCLES, before any decision.
  int awake_cycles = 0;

  always @(posedge clk_word)
    awake_cycles <= zq_en === 1'b1 ? awake_cycles + 1 : 0;

  always @(posedge zq_strobe)
    check(zq_en === 1'b1 && awake_cycles >= WAKE_CYCLES, "comparator strobed before the calibration woke");
endmodule
