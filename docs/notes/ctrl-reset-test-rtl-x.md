# Gain logic: the reset test passed an unreset register in RTL

**What failed.** A trial copy of rtl/pga_ctrl.sv with the target register left out of the
reset passed the reset test (tb/pga_ctrl_reset_tb.sv) on the RTL: 0 unknowns in 9552 samples
(Icarus, 2026-12-24). The outputs never showed the unknown target.

**Cause.** The RTL's next code is chosen by if-statements (`gain_now < aim`, `gain_now > aim`);
by the language's rules an unknown condition takes the else branch, so with an unknown target
the code holds, known, and the outputs hide it. The kit's cells' models pass the unknown on.

**Fix.** Both Icarus benches run twice (mk/pga_ctrl.mk): on the RTL and on a netlist of the
kit's cells that Yosys synthesises from it with the flow's clock gate (sg13g2_lgcp_1), using
the kit's Verilog models. The same trial copy on the cells: 897 unknowns in 9672 samples. The
rows take the sums (`pga_ctrl_unknowns`, `pga_ctrl_failures`); the clean RTL gives 0 on both.
