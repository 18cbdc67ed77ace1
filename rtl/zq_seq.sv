// Impedance calibration sequencer with a reference check and a swapped-pair search per leg type.
module zq_seq #(
  parameter int WAKE_CYCLES     = 256,   // 2 us, twice the wake-up of zq_bias at ff_cold
  parameter int SETTLE_CYCLES   = 4,
  parameter int STEP_TIMEOUT    = 16,
  parameter int OVERALL_TIMEOUT = 4096
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic [5:0][3:0] codes_in,    // search starts, leg type k in [k]

  output logic [2:0]      zq_sel,
  output logic [3:0]      zq_code,
  output logic            zq_swap,
  output logic            zq_strobe,
  output logic            zq_en,       // powers zq_bias and the replicas
  input  logic            zq_out,      // asynchronous
  input  logic            zq_ready,    // asynchronous

  output logic            codes_write,
  output logic [5:0][3:0] codes_out,
  output logic            busy,
  output logic            done,
  output logic            ref_low,
  output logic            ref_high,
  output logic            timeout,
  output logic [5:0]      zq_end
);
  localparam int WAIT_LIMIT  = SETTLE_CYCLES + STEP_TIMEOUT;
  localparam int WAIT_WIDTH  = $clog2((WAKE_CYCLES > WAIT_LIMIT ? WAKE_CYCLES : WAIT_LIMIT) + 1);
  localparam int TOTAL_WIDTH = $clog2(OVERALL_TIMEOUT + 1);

  localparam logic [3:0] RESET_CODE = 4'd8;
  localparam logic [2:0] LAST_LEG   = 3'd5;
  localparam logic [2:0] CHECK_LOW  = 3'd6;
  localparam logic [2:0] CHECK_HIGH = 3'd7;

  typedef enum logic [2:0] {IDLE, WAKE, SETTLE, STROBE, SAMPLE, WRITE, FINISH} step_t;
  typedef enum logic [1:0] {FIRST, DOWN, UP} search_t;

  step_t                  step;
  search_t                search;
  logic [WAIT_WIDTH-1:0]  wait_count;
  logic [TOTAL_WIDTH-1:0] total_count;
  logic [1:0]             ready_sync;
  logic [1:0]             out_sync;
  logic                   ready;
  logic                   vote;
  logic                   first_vote;
  logic [1:0]             votes;
  logic [3:0]             start_code;
  logic                   then_up;       // search started inside the band, so both edges are needed
  logic [4:0]             low_edge;      // highest code voted up by both, plus one (0 when none)
  logic [4:0]             high_edge;     // lowest code voted down by both (16 when none)

  // SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_sync <= '0;
      out_sync   <= '0;
    end else begin
      ready_sync <= {ready_sync[0], zq_ready};
      out_sync   <= {out_sync[0], zq_out};
    end
  end

  assign ready = ready_sync[1];

  // CALIBRATION POWER
  // zq_bias and the replicas are powered while busy, from the start through the wake-up to done.
  assign zq_en = busy;

  // VOTES
  // A vote of 1 asks for a higher code, or raises the flag of a reference check. Swapped
  // inputs invert the comparator, so its output is inverted back.
  assign vote  = zq_swap ? !out_sync[1] : out_sync[1];
  assign votes = 2'(first_vote) + 2'(vote);

  // SEARCH STEP
  // Each code is visited once. The search walks away from its first code until both votes
  // turn, and a start inside the band walks down and then up from the first code.
  // The step is worked out for each of the three vote counts from registers alone, and the
  // votes only pick one at the end, so the comparator's vote reaches the codes through a
  // multiplexer instead of through the centre's adder.
  typedef struct packed {
    logic       leg_over;
    logic [3:0] code;
    search_t    search;
    logic [4:0] low;
    logic [4:0] high;
    logic [3:0] centre;
  } decision_t;

  function automatic decision_t decide(input logic [1:0] count);
    decision_t  d;
    logic       both_up;
    logic       both_down;
    logic       going_up;
    logic       need_up;
    logic [4:0] half_sum;

    both_up    = count == 2'd2;
    both_down  = count == 2'd0;
    going_up   = search == UP || (search == FIRST && both_up);
    need_up    = search == FIRST ? count == 2'd1 : then_up;
    d.low      = both_up ? 5'(zq_code) + 5'd1 : low_edge;
    d.high     = both_down ? 5'(zq_code) : high_edge;
    d.code     = zq_code;
    d.search   = search;
    d.leg_over = 1'b0;

    if (going_up) begin
      if (both_down)
        d.leg_over = 1'b1;
      else if (zq_code == 4'd15) begin
        d.high     = 5'd16;
        d.leg_over = 1'b1;
      end else begin
        d.code   = zq_code + 4'd1;
        d.search = UP;
      end
    end else begin
      if (!both_up && zq_code == 4'd0)
        d.low = 5'd0;
      if (both_up || zq_code == 4'd0) begin
        if (!need_up)
          d.leg_over = 1'b1;
        else if (start_code == 4'd15) begin
          d.high     = 5'd16;
          d.leg_over = 1'b1;
        end else begin
          d.code   = start_code + 4'd1;
          d.search = UP;
        end
      end else begin
        d.code   = zq_code - 4'd1;
        d.search = DOWN;
      end
    end

    // The centre rounds up, so an empty band gives the first code voted down by both.
    half_sum = 5'((6'(d.low) + 6'(d.high)) >> 1);
    d.centre = half_sum > 5'd15 ? 4'd15 : 4'(half_sum);
    return d;
  endfunction

  decision_t  decision;
  logic       leg_over;
  logic [3:0] next_code;
  search_t    next_search;
  logic [4:0] next_low;
  logic [4:0] next_high;
  logic [3:0] centre;

  always_comb begin
    case (votes)
      2'd0:    decision = decide(2'd0);
      2'd1:    decision = decide(2'd1);
      default: decision = decide(2'd2);
    endcase
    leg_over    = decision.leg_over;
    next_code   = decision.code;
    next_search = decision.search;
    next_low    = decision.low;
    next_high   = decision.high;
    centre      = decision.centre;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      search      <= FIRST;
      wait_count  <= '0;
      total_count <= '0;
      zq_sel      <= CHECK_LOW;
      zq_code     <= RESET_CODE;
      zq_swap     <= 1'b0;
      zq_strobe   <= 1'b0;
      first_vote  <= 1'b0;
      start_code  <= RESET_CODE;
      then_up     <= 1'b0;
      low_edge    <= '0;
      high_edge   <= '0;
      codes_write <= 1'b0;
      codes_out   <= {6{RESET_CODE}};
      busy        <= 1'b0;
      done        <= 1'b0;
      ref_low     <= 1'b0;
      ref_high    <= 1'b0;
      timeout     <= 1'b0;
      zq_end      <= '0;
    end else begin
      codes_write <= 1'b0;
      total_count <= busy ? total_count + 1'b1 : '0;

      case (step)
        IDLE:
          if (start) begin
            step       <= WAKE;
            wait_count <= '0;
            busy       <= 1'b1;
            done       <= 1'b0;
            ref_low    <= 1'b0;
            ref_high   <= 1'b0;
            timeout    <= 1'b0;
            zq_end     <= '0;
            zq_sel     <= CHECK_LOW;
            zq_code    <= RESET_CODE;
            zq_swap    <= 1'b0;
          end

        // zq_bias starts from its powered-down state, so the first decision waits for its
        // pin loop as well as for the comparator inputs.
        WAKE:
          if (wait_count == WAIT_WIDTH'(WAKE_CYCLES - 1)) begin
            step       <= SETTLE;
            wait_count <= '0;
          end else
            wait_count <= wait_count + 1'b1;

        // Comparator inputs settle with the strobe low, and the strobe waits for the
        // previous decision's ready to fall.
        SETTLE:
          if (wait_count >= WAIT_WIDTH'(SETTLE_CYCLES - 1) && !ready) begin
            step       <= STROBE;
            zq_strobe  <= 1'b1;
            wait_count <= '0;
          end else
            wait_count <= wait_count + 1'b1;

        STROBE:
          if (ready) begin
            step       <= SAMPLE;
            wait_count <= '0;
          end else
            wait_count <= wait_count + 1'b1;

        // The output is taken one clock after ready, because it can change up to the clock
        // that first saw ready and its synchroniser may have missed that change.
        SAMPLE: begin
          step      <= SETTLE;
          zq_strobe <= 1'b0;

          if (!zq_swap) begin
            first_vote <= vote;
            zq_swap    <= 1'b1;
          end else begin
            zq_swap <= 1'b0;

            case (zq_sel)
              CHECK_LOW: begin
                ref_low <= votes == 2'd2;
                zq_sel  <= CHECK_HIGH;
              end

              CHECK_HIGH: begin
                ref_high <= votes == 2'd2;

                // A flagged reference ends the run without a write, so the codes stay as they were.
                if (ref_low || votes == 2'd2)
                  step <= FINISH;
                else begin
                  zq_sel     <= '0;
                  zq_code    <= codes_in[0];
                  start_code <= codes_in[0];
                  search     <= FIRST;
                  then_up    <= 1'b0;
                  low_edge   <= '0;
                  high_edge  <= 5'd16;
                end
              end

              default: begin
                low_edge  <= next_low;
                high_edge <= next_high;
                zq_code   <= next_code;
                search    <= next_search;
                if (search == FIRST)
                  then_up <= votes == 2'd1;

                if (leg_over) begin
                  codes_out[zq_sel] <= centre;
                  zq_end[zq_sel]    <= next_low == 5'd0 || next_high == 5'd16;

                  if (zq_sel == LAST_LEG) begin
                    step        <= WRITE;
                    codes_write <= 1'b1;
                  end else begin
                    zq_sel     <= zq_sel + 3'd1;
                    zq_code    <= codes_in[zq_sel + 3'd1];
                    start_code <= codes_in[zq_sel + 3'd1];
                    search     <= FIRST;
                    then_up    <= 1'b0;
                    low_edge   <= '0;
                    high_edge  <= 5'd16;
                  end
                end
              end
            endcase
          end
        end

        // The registers take the codes one clock before busy falls, so the lanes are still parked when the
        // codes change, and a read that sees done also sees them.
        WRITE: step <= FINISH;

        FINISH: begin
          step <= IDLE;
          busy <= 1'b0;
          done <= 1'b1;
        end

        default: step <= IDLE;
      endcase

      // TIME-OUTS
      // Either time-out ends the calibration at once and writes no codes, so the lanes resume on the codes
      // they had. An overall time-out on the clock of the last decision also cancels that decision's write.
      // The overall count stops two short, so done rises within OVERALL_TIMEOUT clocks of the start.
      if (busy && step != WRITE && step != FINISH
          && ((step == SETTLE && wait_count == WAIT_WIDTH'(WAIT_LIMIT - 1))
              || (step == STROBE && !ready && wait_count == WAIT_WIDTH'(STEP_TIMEOUT - 1))
              || total_count == TOTAL_WIDTH'(OVERALL_TIMEOUT - 2))) begin
        step        <= FINISH;
        timeout     <= 1'b1;
        zq_strobe   <= 1'b0;
        zq_end      <= '0;
        codes_write <= 1'b0;
      end
    end
  end
endmodule
