// Sends each word clock word as two halves on the serial clock, first half first.
module gearbox #(
  parameter int              BITS        = 1,
  parameter logic [BITS-1:0] PARK_SYMBOL = '1   // bit 0 is the first bit of the symbol
) (
  input  logic                 clk_word,
  input  logic                 rst_word_n,
  input  logic [16*BITS-1:0]   word,
  input  logic                 clk_ser,
  input  logic                 rst_ser_n,
  input  logic                 park,          // synchronous to clk_ser
  output logic [8*BITS-1:0]    symbols        // symbols[BITS-1:0] is sent first
);
  localparam int HALF = 8 * BITS;

  logic              toggle_word;
  logic              toggle_ser;
  logic              take;
  logic [HALF-1:0]   upper;

  // WORD PHASE
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n)
      toggle_word <= 1'b0;
    else
      toggle_word <= ~toggle_word;
  end

  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n)
      toggle_ser <= 1'b0;
    else
      toggle_ser <= toggle_word;
  end

  // The word is taken at the second serial edge after its word edge (toggles equal), which
  // gives the word to serial crossing 6 ns of setup and 2 ns of hold.
  assign take = toggle_word == toggle_ser;

  // HALVES
  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n) begin
      upper   <= '0;
      symbols <= '0;
    end else begin
      if (take)
        upper <= word[2*HALF-1:HALF];

      if (park)
        symbols <= {8{PARK_SYMBOL}};
      else if (take)
        symbols <= word[HALF-1:0];
      else
        symbols <= upper;
    end
  end
endmodule
