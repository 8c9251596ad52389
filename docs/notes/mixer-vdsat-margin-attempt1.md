# Mixer: the gm replica stack's top (mixer_vdsat_margin, attempt 1 of 3)

**What failed.** Row mixer_vdsat_margin (the least Vds - Vdsat over the sinks MGS, MT and their
replicas MGR0/MGR1, MTQ0/MTQ1; 50 mV): on the drawn core the replicas MGR0/MGR1 set it, 37.2 mV
at tt, 22.5 mV at slow and -1.0 mV at fast (design review D5).

**Cause.** Not the replicas' own headroom: their drain cr sat far under the sink's cs, 41 mV at
tt and 116 mV at fast, where the design holds it within 20 mV. cr = vb_gm - Vgs(MCG), and MCG,
three pair units under vb_gm, was in triode: its drain, the stack's top ib_gm, is lifted above
the gm line gl only by DG's current through R1, and DG (4 um at L 1 um, narrow) carries 0.3 to
0.6 uA, not the 2 to 3 uA that R1's 150 k was sized for. ib_gm sat at 0.24 V (tt), 0.29 V
(slow) and 0.19 V (fast), so MCG had 81, 176 and 38 mV across it against a Vdsat of 170 to
245 mV, and its Vgs rose above the pair's. The same triode lifted the pair's current to 53.2,
52.8 and 55.7 times the reference unit's (design 50) and put the node that ib_gm's reference
output feeds under that output's 0.41 V compliance (note "ref_cgm: the outputs lose current when
the replica sits near vdd").

**Change.** R1 from 288.2 um to 1452.5 um of 0.5 um rppd (0.15 to 0.75 Mohm; drawn as 35
segments in the columns that RST left, note "Simulation: the local mirror's start-up"). DG is
left as it is (its width is in the measurement code's table of the core's devices).

**Run.** Scratch operating points of the mixer bench's circuit (benches/mixer.sp cut after its
operating point; mixer_core as its schematic with the start-up, `signoff sim` of a scratch
configuration, 2026-12-24), margins by meas/benches.tcl's own procedure:

| Point | ib_gm before / after | MCG Vds - Vdsat | cs - cr | MGS margin | MGR margin | gm / Iu |
|---|---|---|---|---|---|---|
| tt | 0.240 / 0.421 V | -92 / +77 mV | 41 / 17 mV | 78.1 / 78.4 mV | 37.2 / 61.6 mV | 53.2 / 51.8 |
| slow | 0.294 / 0.383 V | +44 / +131 mV | 9 / 3 mV | 31.2 / 32.0 mV | 22.5 / 28.6 mV | 52.8 / 52.2 |
| fast | 0.192 / 0.475 V | -206 / +30 mV | 116 / 22 mV | 114.4 / 120.7 mV | -1.4 / 98.9 mV | 55.7 / 51.5 |
| ff, 0.9 V, 105 C | 0.193 / 0.479 V | | 81 / 1 mV | 75.0 / 84.0 mV | -6.0 / 83.4 mV | 54.8 / 50.8 |
| ss, 0.9 V, 105 C | 0.243 / 0.494 V | | 34 / 0 mV | 47.8 / 52.5 mV | 13.8 / 52.5 mV | 53.2 / 51.0 |
| ss, 1.3 V, -40 C | 0.292 / 0.380 V | | 22 / 16 mV | 58.8 / 55.8 mV | 36.8 / 39.4 mV | 52.7 / 52.3 |

("After" also holds RGS at 15.7 um, which keeps vb_gm where it was at slow, 0.7387 V.)

**Result.** The replica now follows the sink: the fast corner's -1.4 mV is 98.9 mV, tt 61.6 mV,
the pair's current is within 3% of its design ratio everywhere above, and ib_gm sits at 0.38 to
0.49 V, inside the reference output's compliance. The row is still missed at slow: 28.6 mV
(MGR) and 32.0 mV (MGS), and so at every cold point at 0.9 V (tt, -40 C, 0.9 V: 36.8 and
40.7 mV). There cs itself is short: cs = vb_gm - Vgs(pair) = 0.127 V at slow, and 50 mV over
the sinks' Vdsat (0.095 V at -40 C, the PSP model's weak-inversion floor) needs 0.145 V; vb_gm is
held at 0.739 V by the row mixer_bias_headroom (0.75 V), which guards the local mirror's output
MPO (51 mV over its Vdsat at slow with 0.161 V across it). This change is kept (it mends the
fast corner and the pair's current); attempts 2 and 3 are on the slow corner.

The extracted core's figures with this change are in docs/crossings.md and in the note
"Mixer: the mixer and frontend benches before and after the core's start-up and R1".
