// Sends each word clock word as two halves on the serial clock, first half first.
module gearbox #(
  parameter int              BITS        = 1,
  parameter logic [BITS-1:0] PARK_SYMBOL = '1   // bit 0 is the first bit of the symbol
) (
  input  logic                 clk_ser,
  input  logic                 rst_ser_n,
  input  logic                 run,           // rises on a clk_ser edge 6 ns before a clk_word edge
  input  logic [16*BITS-1:0]   word,          // from clk_word registers
  input  logic                 park,          // from clk_word registers, sends the park symbol for the word
  output logic [8*BITS-1:0]    symbols        // symbols[BITS-1:0] is sent first
);
  localparam int HALF = 8 * BITS;

  logic              second_half;
  logic              take;
  logic [HALF-1:0]   upper;

  // TAKE
  // run rises on the clk_ser edge 2 ns after a clk_word edge, so the takes fall on every second edge from
  // the next one, each 2 ns before a clk_word edge and 6 ns after the edge that launched its word. The
  // crossing is timed as a two-cycle path on clk_ser.
  assign take = run && !second_half;

  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n)
      second_half <= 1'b0;
    else
      second_half <= take;
  end

  // HALVES
  // Park is taken with the word, so a lane parks and resumes on a word boundary.
  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n) begin
      upper   <= '0;
      symbols <= '0;
    end else if (take) begin
      upper   <= park ? {8{PARK_SYMBOL}} : word[2*HALF-1:HALF];
      symbols <= park ? {8{PARK_SYMBOL}} : word[HALF-1:0];
    end else
      symbols <= upper;
  end
endmodule
