# Gain logic: half the routed block was hold buffers

**What failed.** The first run of the flow (flow/pga_ctrl/config.mk, 2026-12-24) routed 105
cells, 45 of them timing repair buffers (26 sg13g2_dlygate4sd3_1), 562 of 1735 um^2: more
than the logic.

**Cause.** The SDC put the clock's 0.25 ns uncertainty on hold as well as setup, and the flow
repaired hold with a further 0.15 ns margin. ld and gain_set may change on the same clock edge
that the block's gated clock reaches its flops about 0.2 ns later (fast corner, through the gate
and two buffers), so every input path wanted about 0.6 ns of delay.

**Fix.** Jitter belongs to setup only (one edge launches and captures a hold path): the SDC now
has 0.25 ns of uncertainty for setup and 0.05 ns for hold, and the flow's hold margin is 0.1 ns
over the sign-off's 5% derate. The same flow, with the pins and clock gate placed by hand
(note "Gain logic: the idle current with the clock running"), routes 92 cells, 8 of them
delay cells, 1510 um^2; worst hold slack with the 5% derate 0.161 ns at fast_1p32V_m40C and
0.465 ns at slow_1p08V_125C (routed layout, OpenSTA with OpenRCX's SPEF; `signoff sim
signoff/kahsep.toml pga_ctrl_flow`, 2026-12-24). The input delay stays 0 at its earliest: the
microcontroller's side is not drawn yet.
