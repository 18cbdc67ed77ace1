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

  // A change of polynomial can leave the active taps all zero, so the seed is reloaded then.
  assign stuck = prbs31 ? (state == '0) : (state[6:0] == '0);

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      word  <= '0;
    end else begin
      state <= stuck ? SEED : state_next;
      word  <= bits;
    end
  end
endmodule
