# Mixer: the start-up feed left on with en low (review C6)

**What failed.** With the LNA's cascode clamps gone, the whole circuit still drew 2.78 uA at tt
with en low (power_down bench, whole circuit, package model in the supply), against the
architecture's 1 uA budget. The reference alone drew 0.015 uA and the LNA 7.3 nA.

**Cause.** A scratch operating point of the power-down deck with the mixer's bias nodes printed:
vb_gm stood at 0.378 V and the quad tail at 0.239 V with en low. RST, the 600 kohm start-up feed
of the mixer's local bias node vbg, ran from vdd: its 1.3 uA at 1.2 V raised vbg through the
diodes MVB0 and MVB1, so vbg fed the gm pair's gates (through RGI) and the quad's gates (through
RLO1, RLO2), and both conducted below threshold.

**Fix.** mixer_core takes `en` (port order `... ib_gm ib_quad en vdd vss`, and the mixer level
passes it on). An inverter (MIP3, MIN3) gives enbm; MPEN, a PMOS switch between vdd and RST,
opens RST's feed with en low, and MOQ holds vbg at vss, so the quad's gates and vb_gm sit at vss.

**Result** (power_down bench, `signoff sim signoff/kahsep.toml power_down --corner C --samples 0`,
schematic): 0.0385 uA at tt (row off_current, limit 1 uA), 0.00057 uA at slow, 4.31 uA at fast
(1.3 V, 105 C: leakage, stretch row off_current_leakage).
