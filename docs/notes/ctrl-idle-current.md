# Gain logic: the idle current with the clock running

**What failed.** Design review E2: a clocked controller on dvdd drew 1 to 12 uA with en low and
the clock running, against the receive chain's off current of 1 uA on each supply. On dvdd the
gain logic is all there is, so its idle current at 32 MHz is the figure (row `pga_ctrl_idle`,
1 uA, signoff/pga_ctrl.toml).

**Cause.** Every flop's clock pin toggles at 32 MHz whether the code moves or not, and so do the
clock tree's buffers and wires. Measured on the block through the same flow with the clock gate held open
(rtl/pga_ctrl.sv with `clk_en` tied to 1, a scratch copy through flow/pga_ctrl/run.sh,
2026-12-24): 28.00 uA at tt, 27.75 uA of it in the cells: 22.4 uA in the 14 flops,
5.3 uA in the gate, the three clock buffers and their nets.

**Fix.** All the flops sit behind one clock gate (`pga_ctrl_cg`, the kit's sg13g2_lgcp_1 in the
flow), enabled only by ld, by a ramp not yet at its target, or by a reset not yet released
through the synchroniser. Once at its code the gated clock stands low and only the gate's own
clock pin follows clk. The RTL keeps a behavioural gate (rtl/pga_ctrl_cg.sv: a latch open while
the clock is low, then an AND), so the benches and d_cosim run it in Icarus; the flow reads
flow/pga_ctrl/pga_ctrl_cg.v, the same module around the kit's cell.

The first flow run with the gate gave 0.92 uA: 0.44 uA in the cells, of which 0.42 uA is the
gate's internal power, and 0.48 uA to charge the clk net inside the block (12.4 fF: 7.5 fF of
wire from a pin that the flow put on the bottom edge to a gate that the placer put 41 um up,
and the gate's 4.9 fF pin). The clock's driver charges that net from dvdd, so it counts; OpenSTA
gives a net's switching power to its driving cell and leaves a port's out, so
flow/pga_ctrl/power.tcl adds C V^2 f from the SPEF. flow/pga_ctrl/floorplan.tcl now fixes the
gate in the lowest row and puts clk on the bottom edge below its CLK pin: the net is 6.7 fF
(1.7 fF of wire), 0.26 uA.

**Figures now** (routed layout, OpenRCX's SPEF, typ_1p20V_25C, activities from the gate-level
VCD of 100 us at code 5 with ld low; `signoff sim signoff/kahsep.toml pga_ctrl_flow`,
2026-12-24): idle_ua 0.700 uA = 0.443 uA in the cells (0.426 uA the clock gate, the rest
leakage) + 0.257 uA on the clk net. What is left: the clock's route from its driver to the
block's pin is the chain's, outside this figure; a smaller share would take a gate with a
smaller clock pin than the kit's only integrated clock gate.
