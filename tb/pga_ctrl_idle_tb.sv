// Idle stretch of pga_ctrl's routed netlist, for its idle current (flow/pga_ctrl/run.sh, OpenSTA's
// report_power with the activities of this run's VCD).
//
// Reset, a load of code 5 (a code with set and clear bits in g), 20 clocks to settle; then the
// VCD is written over 3200 clocks (100 us at 32 MHz) with ld low and gain_set still: the clock
// runs and the code is held, the state that the receive chain's off current sees (en low, clock
// running). The dump starts and stops on a falling edge, so the stretch holds whole periods.
// Prints `idle_code_ok = 1` when g and gain_now stood at code 5 through the whole stretch
// (0 otherwise), and `idle_ns = N`, the stretch's length.
// +vcd=FILE names the VCD.

`timescale 1ns / 1ps

module pga_ctrl_idle_tb;

  localparam real PERIOD_NS = 31.25;  // 32 MHz
  localparam int IDLE_CYCLES = 3200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] gain_set = 3'd0;
  logic       ld = 1'b0;
  wire  [6:0] g;
  wire  [2:0] gain_now;
  string      vcd;
  bit         ok = 1'b1;
  realtime    t0;

  pga_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .gain_set (gain_set),
    .ld       (ld),
    .g        (g),
    .gain_now (gain_now)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd))
      vcd = "idle.vcd";
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    ld = 1'b1;
    gain_set = 3'd5;
    @(negedge clk);
    ld = 1'b0;
    repeat (20) @(negedge clk);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    t0 = $realtime;
    repeat (IDLE_CYCLES) begin
      @(negedge clk);
      if (g !== 7'b0011111 || gain_now !== 3'd5)
        ok = 1'b0;
    end
    $dumpflush;
    $display("idle_code_ok = %0d", ok);
    $display("idle_ns = %0.1f", $realtime - t0);
    $finish;
  end

endmodule
