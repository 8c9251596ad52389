// pga_ctrl_cg as the flow builds it: the kit's integrated clock gate (a latch open while CLK is
// low, then an AND), the same function as the behavioural rtl/pga_ctrl_cg.sv. The flow reads
// this file in place of that one (flow/pga_ctrl/config.mk). The platform lists sg13g2_lgcp_1
// as dont_use, which keeps synthesis and the resizer from picking it; an instance placed by
// hand stays.

module pga_ctrl_cg (
  input  clk,
  input  en,
  output gclk
);

  sg13g2_lgcp_1 u_icg (
    .CLK  (clk),
    .GATE (en),
    .GCLK (gclk)
  );

endmodule
