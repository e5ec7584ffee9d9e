// Every output bit 0 or 1 from the fall of rst_n on: other inputs X, then Z, while in reset, known
// after release. Last line: ctrl_reset_tb: samples N unknowns N (unknown output bits over all samples)

`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real ClkPeriod = 20.0;  // ns, 50 MHz

  logic       clk;
  logic       rst_n;
  logic       trim_start;
  logic       pa_on;
  logic       cmp;
  logic       code_load;
  logic [4:0] code_in;
  logic [4:0] code;
  logic       en, trim, cmp_clk, done;
  logic       clk_run = 1'b0;

  elmpa47_ctrl dut (.*);

  always #(ClkPeriod / 2) if (clk_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  int samples = 0;
  int unknowns = 0;

  task automatic sample(input string when);
    logic [8:0] outputs;
    int bad;
    outputs = {code, en, trim, cmp_clk, done};
    bad = 0;
    for (int b = 0; b < 9; b++) if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) bad++;
    samples++;
    unknowns += bad;
    if (bad != 0)
      $display("UNKNOWN %0t, %s: code %b en %b trim %b cmp_clk %b done %b", $time, when, code, en,
               trim, cmp_clk, done);
  endtask

  // every input but rst_n (and the clock while it runs) to one value
  task automatic drive_inputs(input logic value);
    trim_start = value;
    pa_on      = value;
    cmp        = value;
    code_load  = value;
    code_in    = {5{value}};
  endtask

  task automatic known_inputs();
    trim_start = 1'b0;
    pa_on      = 1'b0;
    cmp        = 1'b0;
    code_load  = 1'b0;
    code_in    = 5'b00000;
  endtask

  task automatic clocks(input int n, input string when);
    repeat (n) begin
      @(posedge clk);
      #1 sample(when);
    end
  endtask

  initial begin
    // power-up: everything unknown until rst_n falls
    clk   = 1'bx;
    rst_n = 1'bx;
    drive_inputs(1'bx);
    #10 rst_n = 1'b0;
    #1 sample("rst_n fell, inputs and clock X");
    clk = 1'bz;
    #5 sample("clock Z");
    clk = 1'b1;
    #5 sample("clock X to 1");
    clk = 1'bx;
    #5 sample("clock 1 to X");

    // clock running, inputs X then Z
    clk     = 1'b0;
    clk_run = 1'b1;
    clocks(4, "reset, inputs X");
    drive_inputs(1'bz);
    clocks(4, "reset, inputs Z");

    // release with known inputs
    @(negedge clk);
    known_inputs();
    #1 sample("reset, inputs known");
    @(negedge clk);
    rst_n = 1'b1;
    #1 sample("rst_n rose");
    clocks(8, "idle after reset");

    // a search cut short by reset with unknown inputs
    @(negedge clk);
    trim_start = 1'b1;
    cmp        = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    clocks(30, "search");
    @(negedge clk);
    #3 rst_n = 1'b0;
    drive_inputs(1'bx);
    #1 sample("rst_n fell in a search, inputs X");
    clocks(3, "reset in a search, inputs X");
    drive_inputs(1'bz);
    clocks(3, "reset in a search, inputs Z");

    // second release, then a whole search
    @(negedge clk);
    known_inputs();
    @(negedge clk);
    rst_n = 1'b1;
    #1 sample("rst_n rose again");
    @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    clocks(64, "search after reset");
    pa_on = 1'b1;
    clocks(4, "idle, pa_on high");

    $display("ctrl_reset_tb: samples %0d unknowns %0d", samples, unknowns);
    $finish;
  end

endmodule
