// PRBS7 or PRBS31 source that emits a whole word of symbols per clock.
module prbs_gen #(
  parameter int          SYMBOLS = 16,
  parameter int          BITS    = 1,
  parameter logic [30:0] SEED    = '1     // bits [6:0] seed PRBS7, and both fields must be non-zero
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      prbs31,   // 0 PRBS7, 1 PRBS31
  output logic [SYMBOLS*BITS-1:0]   word      // word[0] is sent first
);
  localparam int WIDTH = SYMBOLS * BITS;

  logic [30:0]      state;
  logic [30:0]      state_next;
  logic [WIDTH-1:0] bits;
  logic             stuck;

  // WORD STEP
  function automatic logic [WIDTH+30:0] advance(input logic [30:0] start, input logic long_poly);
    logic [30:0]      shift;
    logic [WIDTH-1:0] out;
    shift = start;
    for (int i = 0; i < WIDTH; i++) begin
      if (long_poly) begin
        out[i] = shift[30] ^ shift[27];
        shift = {shift[29:0], out[i]};
      end else begin
        out[i] = shift[6] ^ shift[5];
        shift = {shift[30:7], shift[5:0], out[i]};
      end
    end
    return {shift, out};
  endfunction

  assign {state_next, bits} = advance(state, prbs31);

  // FIRST WORD
  localparam logic [WIDTH+30:0] START_PRBS7  = advance(SEED, 1'b0);
  localparam logic [WIDTH+30:0] START_PRBS31 = advance(SEED, 1'b1);

  // A change of polynomial can leave the active taps all zero, so the seed is reloaded then.
  assign stuck = prbs31 ? (state == '0) : (state[6:0] == '0);

  // REGISTERS
  // The reset is synchronous because the first word depends on prbs31, and an asynchronous reset
  // can only load a constant. The word is therefore ready for the gearbox while reset is still held.
  always_ff @(posedge clk) begin
    if (!rst_n)
      {state, word} <= prbs31 ? START_PRBS31 : START_PRBS7;
    else begin
      state <= stuck ? SEED : state_next;
      word  <= bits;
    end
  end
endmodule
