// pga_ctrl_cg: clock gate for pga_ctrl, behavioural. The enable passes a latch that is open
// while clk is low, so gclk = clk AND (en as it stood at clk's last rising edge): a change of en
// while clk is high cannot cut or start a pulse. Synthesisable as written (a latch and an AND);
// the flow replaces this body with the kit's integrated clock gate, sg13g2_lgcp_1, the same
// function in one cell (flow/pga_ctrl/pga_ctrl_cg.v).

`timescale 1ns / 1ps

module pga_ctrl_cg (
  input  logic clk,
  input  logic en,
  output logic gclk
);

  logic en_latched;

  always_latch begin
    if (!clk)
      en_latched = en;
  end

  assign gclk = clk & en_latched;

endmodule
