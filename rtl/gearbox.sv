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
  logic              second_half;
  logic              take;
  logic [HALF-1:0]   upper;

  // WORD PHASE
  // Reset is synchronous, like that of the word register on the same rst_word_n.
  always_ff @(posedge clk_word) begin
    if (!rst_word_n)
      toggle_word <= 1'b0;
    else
      toggle_word <= ~toggle_word;
  end

  // TAKE
  // The word held through reset is taken on the first clk_ser edge after release and each later word on
  // every second edge, 2 ns or 6 ns after its word edge depending on the clk_word phase at release.
  // Either way it has at least 2 ns of setup and of hold, so the crossing is timed as a plain
  // single-cycle 2 ns path.
  assign take = !second_half && toggle_ser == toggle_word;

  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n) begin
      toggle_ser  <= 1'b0;
      second_half <= 1'b0;
    end else begin
      second_half <= take;
      if (take)
        toggle_ser <= ~toggle_ser;
    end
  end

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
