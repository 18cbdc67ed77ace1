// Self-synchronising PRBS7 or PRBS31 checker with a saturating error count.
module prbs_check #(
  parameter int SYMBOLS     = 16,
  parameter int BITS        = 1,
  parameter int LOCK_WORDS  = 4,
  parameter int COUNT_WIDTH = 32
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     prbs31,   // 0 PRBS7, 1 PRBS31
  input  logic                     clear,    // restarts lock and count
  input  logic [SYMBOLS*BITS-1:0]  word,     // word[0] was received first
  output logic                     locked,
  output logic [COUNT_WIDTH-1:0]   errors
);
  localparam int WIDTH      = SYMBOLS * BITS;
  localparam int MISS_WIDTH = $clog2(WIDTH + 1);
  localparam int RUN_WIDTH  = $clog2(LOCK_WORDS + 1);

  logic [30:0]           history;   // received bits, newest in bit 0
  logic [30:0]           history_next;
  logic [WIDTH-1:0]      miss;
  logic [MISS_WIDTH-1:0] miss_count;
  logic [RUN_WIDTH-1:0]  clean_run;
  logic [COUNT_WIDTH:0]  errors_sum;

  // PREDICTION
  function automatic logic [WIDTH-1:0] predict_miss(input logic [30:0] start,
                                                    input logic [WIDTH-1:0] received,
                                                    input logic long_poly);
    logic [30:0]      shift;
    logic [WIDTH-1:0] out;
    shift = start;
    for (int i = 0; i < WIDTH; i++) begin
      out[i] = received[i] ^ (long_poly ? shift[30] ^ shift[27] : shift[6] ^ shift[5]);
      shift = {shift[29:0], received[i]};
    end
    return out;
  endfunction

  assign miss = predict_miss(history, word, prbs31);

  function automatic logic [30:0] shift_in(input logic [30:0] start,
                                           input logic [WIDTH-1:0] received);
    logic [30:0] shift;
    shift = start;
    for (int i = 0; i < WIDTH; i++)
      shift = {shift[29:0], received[i]};
    return shift;
  endfunction

  assign history_next = shift_in(history, word);

  always_comb begin
    miss_count = '0;
    for (int i = 0; i < WIDTH; i++)
      miss_count = miss_count + MISS_WIDTH'(miss[i]);
  end

  assign errors_sum = {1'b0, errors} + (COUNT_WIDTH + 1)'(miss_count);

  // LOCK AND COUNT
  // One flipped line bit shows as three misses, because it also feeds the two later predictions.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history   <= '0;
      clean_run <= '0;
      locked    <= 1'b0;
      errors    <= '0;
    end else begin
      history <= history_next;
      if (clear) begin
        clean_run <= '0;
        locked    <= 1'b0;
        errors    <= '0;
      end else if (!locked) begin
        // An all-zero word predicts itself, so it neither advances nor restarts the lock run.
        if (miss_count != '0)
          clean_run <= '0;
        else if (word != '0) begin
          if (clean_run == RUN_WIDTH'(LOCK_WORDS - 1))
            locked <= 1'b1;
          else
            clean_run <= clean_run + 1'b1;
        end
      end else begin
        errors <= errors_sum[COUNT_WIDTH] ? '1 : errors_sum[COUNT_WIDTH-1:0];
        if (miss_count > MISS_WIDTH'(WIDTH / 4)) begin
          locked    <= 1'b0;
          clean_run <= '0;
        end
      end
    end
  end
endmodule
