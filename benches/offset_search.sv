// Successive-approximation search of a sense amplifier's input offset, for ngspice's d_cosim.
`timescale 1ps/1ps
module offset_search #(
  parameter int BITS = 10,
  parameter int FIRST_TOP = BITS - 1,  // top bit of the first search
  parameter int FIRST_BOTTOM = 0,      // last bit that the first search decides
  parameter int LATER_TOP = BITS - 1   // top bit of every search after it
) (
  input  logic [2:0]      inputs,   // {decision, search, clk}
  output logic [BITS-1:0] outputs   // input code, mid-scale is zero
);

  logic clk, search, decision;
  logic [BITS-1:0] code = 1'b1 << (BITS - 1);
  logic [BITS-1:0] test_bit = 1'b1 << FIRST_TOP;
  logic            first = 1'b1;
  localparam logic [BITS-1:0] FIRST_LAST_BIT = {{(BITS - 1){1'b0}}, 1'b1} << FIRST_BOTTOM;

  assign clk = inputs[0];
  assign search = inputs[1];
  assign decision = inputs[2];
  assign outputs = code;

  // A decision of 1 means the input was above the offset, so the code steps down.
  // The code then ends one step below the offset, and holds until search drops.
  // A search from a lower top bit starts at mid-scale as well and joins the path of a full
  // search once that has passed its larger steps, so it gives the same code within its range.
  // A first search that stops after FIRST_BOTTOM = k > 0 leaves the code at the centre of a
  // bin of 2^k steps, in which the offset lies.
  always_ff @(negedge clk or negedge search) begin
    if (!search) begin
      code     <= 1'b1 << (BITS - 1);
      test_bit <= 1'b1 << LATER_TOP;
      first    <= 1'b0;
    end else if (test_bit != '0 && !(first && test_bit < FIRST_LAST_BIT)) begin
      if (decision)
        code <= code - test_bit + (test_bit >> 1);
      else
        code <= code + (test_bit >> 1);
      test_bit <= test_bit >> 1;
    end
  end

endmodule
