# Gain logic: Icarus's $isunknown on a concatenation

**What failed.** The first reset test counted every sample as unknown (9548 of 9548) while the
outputs it printed, g 0000000 and gain_now 000, were known.

**Cause.** In Icarus Verilog 13.0, `$isunknown({g, gain_now})` returned 1 for two known
vectors; `$isunknown(g)` on one vector was right (a three-line probe, 2026-12-24).

**Fix.** The benches test for an unknown bit with the reduction XOR, `(^{g, gain_now}) === 1'bx`
(any x or z bit makes it x), in tb/pga_ctrl_reset_tb.sv and tb/pga_ctrl_tb.sv. The reset test
then read 0 unknowns on the clean RTL, and 897 on the cells of a copy with an unreset register
(note "Gain logic: the reset test passed an unreset register in RTL").
