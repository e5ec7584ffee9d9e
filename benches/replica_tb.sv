// Threshold of elmpa47_replica at each code, by bisection on i_ref, for the Verilog-A check.
// Prints "threshold CODE AMPERES", or "threshold CODE none" where the decision never flips.

`timescale 1ns / 1ps

module replica_tb;

  // model values from tests/cases/model_tt.params (iverilog -P); zero stops the bench
  parameter real i_rep0 = 0.0;
  parameter real i_rep1 = 0.0;
  parameter real i_rep2 = 0.0;
  parameter real i_half = 0.0;

  localparam real IrefMax = 20e-3;

  logic [4:0] code;
  logic       trim;
  real        i_ref;
  logic       cmp_out;

  elmpa47_replica #(
      .i_rep0(i_rep0),
      .i_rep1(i_rep1),
      .i_rep2(i_rep2),
      .i_half(i_half)
  ) replica (
      .code   (code),
      .i_ref  (i_ref),
      .trim   (trim),
      .cmp_out(cmp_out)
  );


  initial begin
    real lo, hi, mid;
    if (i_rep1 == 0.0 || i_half == 0.0) $fatal(1, "model values not given");
    trim = 1'b1;
    for (int c = 0; c < 32; c++) begin
      code = 5'(c);
      lo   = 0.0;
      hi   = IrefMax;
      i_ref = lo;
      #1;
      if (cmp_out !== 1'b0) begin
        $display("threshold %0d none", c);
        continue;
      end
      i_ref = hi;
      #1;
      if (cmp_out !== 1'b1) begin
        $display("threshold %0d none", c);
        continue;
      end
      // 60 halvings of 20 mA: far below a femtoampere
      repeat (60) begin
        mid   = 0.5 * (lo + hi);
        i_ref = mid;
        #1;
        if (cmp_out === 1'b1) hi = mid;
        else lo = mid;
      end
      $display("threshold %0d %.12e", c, 0.5 * (lo + hi));
    end
    $display("replica_tb: end");
    $finish;
  end

endmodule
