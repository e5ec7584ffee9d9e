// IREF equal to the replica current at the exact code x, x = 0 to 31 in 0.1 LSB steps: each search
// must end on the nearest code, abs(code - x) <= 0.5, ties either way.
// Last line: ctrl_tb: searches N checks N failures N

`timescale 1ns / 1ps

module ctrl_tb;

  // model values from tests/cases/model_tt.params (iverilog -P); zero stops the bench
  parameter real i_rep0 = 0.0;
  parameter real i_rep1 = 0.0;
  parameter real i_rep2 = 0.0;
  parameter real i_half = 0.0;

  localparam real ClkPeriod = 20.0;  // ns, 50 MHz
  localparam int SearchClocks = 56;  // trim_start to done, 1.12 us
  localparam int SettleClocks = 16;  // bias settling before the first strobe
  localparam int Watchdog = 80;
  localparam int Bits = 5;
  localparam int Steps = 311;  // x = 0.0 to 31.0

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_start = 1'b0;
  logic       pa_on = 1'b0;
  logic       cmp = 1'b0;
  logic       code_load = 1'b0;
  logic [4:0] code_in = '0;
  logic [4:0] code;
  logic       en, trim, cmp_clk, done;
  real        i_ref = 0.0;
  logic       decision;

  elmpa47_ctrl dut (.*);

  elmpa47_replica #(
      .i_rep0(i_rep0),
      .i_rep1(i_rep1),
      .i_rep2(i_rep2),
      .i_half(i_half)
  ) replica (
      .code   (code),
      .i_ref  (i_ref),
      .trim   (trim),
      .cmp_out(decision)
  );

  // trim_cmp: the StrongARM decides on the strobe's rising edge, its latch holds until the next
  always @(posedge cmp_clk) cmp <= decision;

  always #(ClkPeriod / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int searches = 0;
  int strobes = 0;

  always @(posedge cmp_clk) strobes++;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // IREF equal to the replica at the exact code x
  function automatic real i_rep_at(input real x);
    return i_rep0 + i_rep1 * x + i_rep2 * x * x;
  endfunction

  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  // One search at exact code x; load_during holds code_load with another code through the search.
  task automatic search(input real x, input bit load_during);
    int   clocks;  // edges after the one that sampled trim_start
    int   strobes_start;
    int   strobe_high;  // clocks with cmp_clk high
    int   first_strobe;
    bit   started;
    bit   ended;
    logic pa_on_sampled;
    logic [4:0] ignored;
    string where;

    where   = $sformatf("x %.1f", x);
    i_ref   = i_rep_at(x);
    ignored = (x < 16.0) ? 5'b11111 : 5'b00000;

    @(negedge clk);
    trim_start    = 1'b1;
    strobes_start = strobes;
    tick();  // the edge that samples trim_start
    clocks  = 0;
    started = en === 1'b1 && trim === 1'b1 && code === 5'b10000;
    @(negedge clk);
    trim_start = 1'b0;
    if (!started) begin
      tick();
      clocks++;
      started = en === 1'b1 && trim === 1'b1 && code === 5'b10000;
    end
    check(started, {where, ": en and trim high, code 10000, within two clocks of trim_start"});
    check(done === 1'b0, {where, ": done low at the start"});

    strobe_high  = 0;
    first_strobe = 0;
    ended        = 1'b0;
    while (!ended && clocks < Watchdog) begin
      // en must stay high whatever pa_on does; pa_on ends high and low in turn
      pa_on = clocks[1] ^ searches[0];
      if (load_during) begin
        code_load = 1'b1;
        code_in   = ignored;
      end
      pa_on_sampled = pa_on;
      tick();
      clocks++;
      if (cmp_clk === 1'b1) begin
        strobe_high++;
        if (first_strobe == 0) first_strobe = clocks;
      end
      if (done === 1'b1) begin
        ended = 1'b1;
      end else begin
        check(done === 1'b0, {where, ": done known during the search"});
        check(en === 1'b1, {where, ": en high during the search"});
        check(trim === 1'b1, {where, ": trim high during the search"});
      end
    end
    code_load = 1'b0;
    searches++;

    check(ended, {where, ": done rose"});
    if (!ended) begin
      // recover for the next search
      rst_n = 1'b0;
      tick();
      rst_n = 1'b1;
      return;
    end
    check(clocks <= SearchClocks,
          $sformatf("%s: done %0d clocks after trim_start (at most %0d)", where, clocks, SearchClocks));
    check(trim === 1'b0, {where, ": trim falls with done"});
    check(cmp_clk === 1'b0, {where, ": strobe low at the end"});
    check(strobes - strobes_start == Bits,
          $sformatf("%s: %0d strobes (%0d)", where, strobes - strobes_start, Bits));
    check(strobe_high == 2 * Bits,
          $sformatf("%s: strobe high for %0d clocks (%0d)", where, strobe_high, 2 * Bits));
    check(first_strobe > SettleClocks,
          $sformatf("%s: first strobe %0d clocks after trim_start", where, first_strobe));
    check(^code !== 1'bx && (real'(code) - x) <= 0.5 && (x - real'(code)) <= 0.5,
          $sformatf("%s: code %0d is not the nearest", where, code));
    if (en !== pa_on_sampled) tick();
    check(en === pa_on_sampled, {where, ": en follows pa_on within a clock of done"});

    // idle: en follows pa_on within a clock, the code and done hold
    ignored = code;
    for (int k = 0; k < 4; k++) begin
      @(negedge clk);
      pa_on = ~pa_on;
      tick();
      check(en === pa_on, {where, ": en follows pa_on while idle"});
      check(code === ignored, {where, ": code holds while pa_on toggles"});
      check(done === 1'b1 && trim === 1'b0 && cmp_clk === 1'b0, {where, ": idle outputs hold"});
    end
  endtask

  // code_load while idle loads code_in on the next clock
  task automatic load(input logic [4:0] value);
    @(negedge clk);
    code_load = 1'b1;
    code_in   = value;
    tick();
    @(negedge clk);
    code_load = 1'b0;
    code_in   = ~value;
    #1;
    check(code === value, $sformatf("code_load of %05b while idle", value));
    tick();
    check(code === value, $sformatf("code %05b holds after code_load", value));
  endtask

  initial begin
    if (i_rep1 == 0.0 || i_half == 0.0) $fatal(1, "model values not given");
    $display("ctrl_tb: i_rep0 %.6e i_rep1 %.6e i_rep2 %.6e i_half %.6e", i_rep0, i_rep1, i_rep2,
             i_half);

    repeat (3) tick();
    @(negedge clk);
    rst_n = 1'b1;
    tick();
    check(code === 5'b10000 && en === 1'b0 && trim === 1'b0 && cmp_clk === 1'b0 && done === 1'b0,
          "outputs after reset");
    pa_on = 1'b1;
    tick();
    check(en === 1'b1, "en follows pa_on before any search");
    load(5'b00101);
    load(5'b11010);

    // R8 of the design review asks for IREF near codes 3, 16 and 28: x = 2.5 to 3.5, 15.5 to 16.5
    // and 27.5 to 28.5 lie in this sweep.
    for (int n = 0; n < Steps; n++) begin
      search(n / 10.0, n % 7 == 3);
      if (n % 10 == 5) load(5'(n / 10) ^ 5'b10101);
    end

    $display("ctrl_tb: searches %0d checks %0d failures %0d", searches, checks, failures);
    $finish;
  end

endmodule
