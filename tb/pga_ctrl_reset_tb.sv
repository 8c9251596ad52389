// Reset test of pga_ctrl: no unknown (x or z) output after reset, and none through a run.
//
// At power-up rst_n, ld and gain_set are unknown; rst_n falls 40 ns in, with ld and gain_set
// still unknown, and from 1 ns after that every output bit must be 0 or 1: at every change of
// an output and 1 ns after every clock edge. While rst_n is low ld and gain_set stay unknown;
// ld is set low one clock before the release, and gain_set is unknown whenever ld is low
// (it must not matter then). The run: random loads from a fixed seed, with resets during ramps.
// Prints `samples = N` (the outputs sampled) and `unknowns = N` (samples with an unknown bit).

`timescale 1ns / 1ps

module pga_ctrl_reset_tb;

  localparam real PERIOD_NS = 31.25;  // 32 MHz
  localparam int RUN_CYCLES = 4000;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [2:0] gain_set = 3'bxxx;
  logic       ld = 1'bx;
  wire  [6:0] g;
  wire  [2:0] gain_now;

  pga_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .gain_set (gain_set),
    .ld       (ld),
    .g        (g),
    .gain_now (gain_now)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int seed = 7281;
  bit armed = 1'b0;
  int samples = 0;
  int unknowns = 0;

  function automatic int rnd(input int n);
    return int'({1'b0, 31'($random(seed))} % n);
  endfunction

  task automatic sample(input string where);
    samples++;
    if ((^{g, gain_now}) === 1'bx) begin  // an x or z bit makes the XOR x
      unknowns++;
      if (unknowns <= 20)
        $display("UNKNOWN at %0t ps (%s): g %b, gain_now %b", $time, where, g, gain_now);
    end
  endtask

  always @(g or gain_now)
    if (armed)
      sample("output change");

  always @(clk) begin
    #1;
    if (armed)
      sample("1 ns after a clock edge");
  end

  // rst_n low for `low_cycles` falling edges with ld and gain_set unknown, ld low one clock
  // before the release
  task automatic reset_low(input int low_cycles);
    rst_n = 1'b0;
    ld = 1'bx;
    gain_set = 3'bxxx;
    repeat (low_cycles) @(negedge clk);
    ld = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  initial begin
    #40;
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    sample("1 ns after rst_n fell");
    @(negedge clk);
    reset_low(2);
    for (int n = 0; n < RUN_CYCLES; n++) begin
      @(negedge clk);
      if (rnd(500) == 0) begin
        #(real'(rnd(20)));
        reset_low(1 + rnd(3));
      end else if (rnd(5) == 0) begin
        ld = 1'b1;
        gain_set = 3'(rnd(8));
      end else begin
        ld = 1'b0;
        gain_set = 3'bxxx;
      end
    end
    repeat (10) @(negedge clk);
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
