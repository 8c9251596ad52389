// Self-checking bench of pga_ctrl against its reference model (tb/pga_ctrl_ref.svh).
//
// The clock runs at 32 MHz. Inputs change on the falling edge, half a period before the rising
// edge that samples them; the outputs are checked on every falling edge, before the inputs move:
//   - g and gain_now equal the model's level (its thermometer word and its binary code);
//   - g is a thermometer word, and gain_now counts its set bits;
//   - g moved by at most one bit since the last check, unless a reset came in between;
//   - the gated clock gave no edge in a cycle that the model calls idle (design review E2: no
//     toggling once at its code).
// A reset is checked at once: 1 ns after rst_n falls every output is 0.
// Sequences: reset, every code to every code, loads during a ramp (reversed, shortened,
// lengthened, repeated on consecutive edges, equal to the code standing), resets during a ramp
// at three phases of the clock with loads while the release passes the synchroniser, then
// random loads and resets from a fixed seed.
// Prints `checks = N` and `failures = N` (each failed check, the first ones with their time).

`timescale 1ns / 1ps

module pga_ctrl_tb;

  localparam real PERIOD_NS = 31.25;  // 32 MHz
  localparam int RANDOM_CYCLES = 20000;
  localparam int SEED = 20261224;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] gain_set = 3'd0;
  logic       ld = 1'b0;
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

  `include "pga_ctrl_ref.svh"

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int checks = 0;
  int failures = 0;
  int idle_clock_edges = 0;
  bit was_idle = 1'b0;        // the model was idle with ld low before this cycle's rising edge
  bit gated_edge = 1'b0;      // the gated clock rose in this cycle
  bit reset_since = 1'b1;     // a reset came since the last check
  logic [6:0] g_last = 7'd0;
  int seed = SEED;

  // uniform draw from 0 to n-1, from the bench's own seed
  function automatic int rnd(input int n);
    return int'({1'b0, 31'($random(seed))} % n);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t ps: %s (g %b, gain_now %0d; model level %0d, goal %0d, hold %0d)",
               $time, what, g, gain_now, ref_level, ref_goal, ref_hold);
  endtask

  task automatic check(input bit cond, input string what);
    checks++;
    if (!cond)
      fail(what);
  endtask

  // the model steps on every rising edge that rst_n (high) lets through
  always @(posedge clk) begin
    was_idle = rst_n && !ld && ref_idle();
    if (rst_n)
      ref_edge(ld, int'(gain_set));
  end

  always @(posedge dut.gclk)
    gated_edge = 1'b1;

  function automatic int ones(input logic [6:0] w);
    int n = 0;
    for (int k = 0; k < 7; k++)
      n += (w[k] === 1'b1);
    return n;
  endfunction

  task automatic check_outputs();
    logic [7:0] w;
    check(g === ref_g(), $sformatf("g is not the model's %b", ref_g()));
    check(gain_now === 3'(ref_level), $sformatf("gain_now is not the model's %0d", ref_level));
    w = {1'b0, g} + 8'd1;
    check(((^g) !== 1'bx) && (({1'b0, g} & w) == 8'd0), "g is not a thermometer word");
    check(ones(g) == int'(gain_now), "gain_now is not the count of g's set bits");
    if (!reset_since)
      check(ones(g ^ g_last) <= 1, $sformatf("g moved more than one bit (from %b)", g_last));
    if (was_idle) begin
      checks++;
      if (gated_edge) begin
        idle_clock_edges++;
        fail("the gated clock rose in an idle cycle");
      end
    end
    g_last = g;
    reset_since = 1'b0;
    gated_edge = 1'b0;
  endtask

  // One clock: check on the falling edge, then set the inputs for the next rising edge.
  task automatic cycle(input bit ld_in, input logic [2:0] gain_set_in);
    @(negedge clk);
    check_outputs();
    ld = ld_in;
    gain_set = gain_set_in;
  endtask

  // Idle cycles until the model stands at its goal, then `extra` more (ld low, gain_set moving,
  // which must not matter).
  task automatic settle(input int extra);
    int n = 0;
    while (!ref_idle() || ld) begin
      cycle(1'b0, 3'(rnd(8)));
      n++;
      if (n > 12) begin
        fail("the model did not settle within 12 cycles");
        break;
      end
    end
    repeat (extra) cycle(1'b0, 3'(rnd(8)));
  endtask

  task automatic load(input logic [2:0] code);
    cycle(1'b1, code);
  endtask

  // rst_n falls `phase_ns` after a falling edge, stays low over `low_cycles` rising edges, and
  // rises on a falling edge; `ld_during` drives random loads while it is low and while the
  // release passes the synchroniser (the model ignores them, as the logic must).
  task automatic reset_pulse(input real phase_ns, input int low_cycles, input bit ld_during);
    @(negedge clk);
    check_outputs();
    #(phase_ns);
    rst_n = 1'b0;
    ref_reset();
    #1;
    check(g === 7'd0 && gain_now === 3'd0, "outputs not 0 1 ns after rst_n fell");
    reset_since = 1'b1;
    repeat (low_cycles) begin
      @(negedge clk);
      ld = ld_during ? 1'(rnd(2)) : 1'b0;
      gain_set = 3'(rnd(8));
    end
    @(negedge clk);
    check_outputs();
    rst_n = 1'b1;
    reset_since = 1'b1;
    repeat (2) cycle(ld_during ? 1'(rnd(2)) : 1'b0, 3'(rnd(8)));
  endtask

  initial begin
    ref_reset();
    // power-up: rst_n low from the start, released on a falling edge
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    reset_since = 1'b1;
    settle(3);

    // every code to every code, each ramp run to its end
    for (int a = 0; a < 8; a++)
      for (int b = 0; b < 8; b++) begin
        load(3'(a));
        settle(2);
        load(3'(b));
        settle(2);
      end

    // loads during a ramp
    load(3'd0); settle(1);
    load(3'd7); repeat (3) cycle(1'b0, 3'd0); load(3'd1); settle(1);   // reversed
    load(3'd7); repeat (2) cycle(1'b0, 3'd0); load(3'd5); settle(1);   // shortened
    load(3'd2); cycle(1'b0, 3'd0); load(3'd6); settle(1);              // lengthened
    load(3'd0); cycle(1'b0, 3'd7); load(3'd7); load(3'd3); load(3'd4); load(3'd0); settle(1);
    load(3'd4); settle(1); load(3'd4); load(3'd4); settle(3);          // the code standing
    load(3'd6); load(3'd6); load(3'd6); settle(1);                     // held high
    load(3'd3); cycle(1'b0, 3'd0); load(3'd3); settle(1);              // same goal again

    // resets during a ramp, at three phases of the clock
    load(3'd0); settle(1);
    load(3'd7); repeat (4) cycle(1'b0, 3'd0);
    reset_pulse(0.0, 2, 1'b0); load(3'd5); settle(1);
    load(3'd0); repeat (2) cycle(1'b0, 3'd0);
    reset_pulse(7.0, 1, 1'b1); load(3'd7); settle(1);
    load(3'd1); repeat (3) cycle(1'b0, 3'd0);
    reset_pulse(22.0, 3, 1'b1); settle(2);
    load(3'd6); cycle(1'b0, 3'd0);
    reset_pulse(0.0, 1, 1'b1); load(3'd6); load(3'd2); settle(1);

    // random loads and resets
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      int r;
      r = rnd(1000);
      if (r < 2) begin
        reset_pulse(real'(rnd(3)) * 10.0, 1 + rnd(3), 1'b1);
      end else begin
        cycle(rnd(6) == 0, 3'(rnd(8)));
      end
    end
    settle(2);

    $display("checks = %0d", checks);
    $display("idle_clock_edges = %0d", idle_clock_edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
