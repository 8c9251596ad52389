// pga_ctrl: the IF PGA's gain logic (Kahsep architecture, "Beyond the specification: the receive
// chain"; design review E2). dvdd 1.08 to 1.32 V, clock 32 MHz.
//
// On ld (synchronous to clk) the logic takes gain_set as its target and steps the thermometer
// code g one bit a clock toward it: g[k] switches the PGA's (k+1)-th degeneration step (the
// PGA's g1 .. g7), code n is g[n-1:0] set. The first step is taken on the edge that samples ld,
// toward gain_set itself; an ld during a ramp retargets it from where it stands. gain_now is the
// code that g stands at, in binary. g and gain_now come straight from flops.
//
// Reset: rst_n clears every register at once (asynchronous assert, code 0); its release passes
// a two-flop synchroniser, so the registers leave reset on the second rising clock edge after
// rst_n rises, and the first ld that acts is sampled on the third.
//
// Idle current (design review E2: a clocked controller drew 1 to 12 uA with en low and the
// clock running): all fifteen flops sit behind one clock gate, enabled only by ld, by a ramp
// not yet at its target, or by a reset not yet released. Once at its code the gated clock
// stands low, no flop's clock pin toggles, and only the gate's own clock pin follows clk.
// pga_ctrl_cg is behavioural (rtl/pga_ctrl_cg.sv: a latch open while the clock is low, then an
// AND); the flow swaps its body for the kit's integrated clock gate.

`timescale 1ns / 1ps

module pga_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] gain_set,
  input  logic       ld,
  output logic [6:0] g,
  output logic [2:0] gain_now
);

  logic [1:0] rst_sync;   // reset release synchroniser
  logic       run;        // registers out of reset
  logic [2:0] target;     // the code the ramp heads for
  logic [2:0] aim;        // this edge's target: gain_set when ld samples high
  logic [2:0] next_code;  // one step from gain_now toward aim
  logic       clk_en;
  logic       gclk;

  assign aim = ld ? gain_set : target;

  always_comb begin
    if (gain_now < aim)
      next_code = gain_now + 3'd1;
    else if (gain_now > aim)
      next_code = gain_now - 3'd1;
    else
      next_code = gain_now;
  end

  // Clock only while something can change: a load, a ramp short of its target, a reset that
  // has not yet been released through the synchroniser.
  assign clk_en = ld | (gain_now != target) | ~run;

  pga_ctrl_cg u_cg (
    .clk  (clk),
    .en   (clk_en),
    .gclk (gclk)
  );

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n)
      rst_sync <= 2'b00;
    else
      rst_sync <= {rst_sync[0], 1'b1};
  end

  assign run = rst_sync[1];

  always_ff @(posedge gclk or negedge run) begin
    if (!run) begin
      target   <= 3'd0;
      gain_now <= 3'd0;
      g        <= 7'd0;
    end else begin
      if (ld)
        target <= gain_set;
      gain_now <= next_code;
      // thermometer decode of the new code: bit k is set for codes above k
      for (int k = 0; k < 7; k++)
        g[k] <= (next_code > 3'(k));
    end
  end

endmodule
