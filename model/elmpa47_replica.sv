// Replica current in trim mode and CMP_OUT, from model/elmpa47.va; real arithmetic, benches only.
// The bias is taken as settled (s = 1 in the .va): a search waits 16 clocks (320 ns) before its
// first strobe, over three times the slowest corner's wake-up.

`timescale 1ns / 1ps

module elmpa47_replica #(
    // replica current into trim_cmp, trim mode
    parameter real i_rep0 = 0.005386,
    parameter real i_rep1 = 8.241e-05,
    parameter real i_rep2 = -4.238e-08,
    // half-LSB sink on the comparator's reference side
    parameter real i_half = 4.053e-05
) (
    input  logic [4:0] code,
    input  real        i_ref,    // A, sourced into IREF
    input  logic       trim,
    output logic       cmp_out
);

  real x, i_rep;

  always @* begin
    x     = real'(code);
    i_rep = i_rep0 + i_rep1 * x + i_rep2 * x * x;
    // high while the replica, less half an LSB, is below IREF
    // Icarus 13's $isunknown reads a known concatenation as unknown
    if (^{code, trim} === 1'bx) cmp_out = 1'bx;
    else cmp_out = trim && (i_ref + i_half - i_rep > 0.0);
  end

endmodule
