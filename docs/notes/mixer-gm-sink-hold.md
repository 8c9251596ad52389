# Mixer: gm current moved by the tail's swings (compression return step)

**What failed.** The compression bench (whole circuit, RF staircase at 3.5 GHz; design review R7)
gave no figure at tt: the return step at -45 dBm came back 0.127 dB under the pre-roll's gain
(limit 0.1 dB). The pre-roll settled only to 0.040 dB at tt (limit 0.05) and missed at slow
(0.065 dB), and at fast the return was -0.085 dB.

**Cause.** Both tail sinks, MT (quad) and MGS (gm pair), had their gates on one bias line, the
ib_quad node, driven by the replica MTR alone: 1.69 kohm on 13.8 pF at tt, a 23 ns node (.ac of
the node at the operating point). A large RF level rectifies in the quad and in the pair and
lifts their common nodes: at -15 dBm the tail rises by 83 mV and cs by 16 mV. Through MT's and
MGS's gate-drain capacitance each step of those nodes kicks the line, and MGS, on the same
line, carries the kick into the gm pair's current: 2.0% low 10 to 20 ns after the staircase
(1.8 mV on the line). The LO's start does the same in the pre-roll (the tail goes from 0.155 V
with the LO off to 0.266 V with it on), so the pre-roll's reference gain was itself still
falling. The gain follows the gm current; the quad's current hardly matters. Runs that showed
it: with MGS's gate on an ideal source at the line's DC, return -0.001 dB and pre-roll settle
0.005 dB, although the quad current still came back 1.2% low; with MT's gate on an ideal source
instead, return -0.030 dB: MGS's own kick from cs is not negligible either.

**Fix.** MGS's gate (node gsink) is fed from the ib_quad line through RGF (rppd, 36 kohm) and
bypassed by CGF (cap_cmim, 9.6 pF): with MGS's own gate, 17 pF in all and a 0.6 us hold. RGF
carries no DC, so MGS keeps MTR's gate voltage and every tail unit and ratio is unchanged
(gm current 0.02% lower at tt and 0.08% at fast, from gate leakage through RGF). The ib_quad
line, with MT and MTR only, now relaxes in 9 ns (1.7 kohm on 5.5 pF), and gsink sees its kicks
divided by about the ratio of the two time constants. MGS's own kick from cs is cut by CGF to
about 1/13 of the cs step (1.2 mV at -15 dBm), and since the hold barely relaxes in the
staircase's 180 ns, the kick on the way up and the kick on the way back cancel. No loop is
added. A shorter tail unit would shrink the line's capacitance, but not the kick per unit of
it (gate-drain over gate capacitance grows as 1/L), and it costs the output resistance that
holds the quad current against the LO level (see "Mixer: quad tail current moved 18% between
LO off and +3 dBm"). Cost: 6400 um2 of MIM, and the mixer's start-up: after en rises, the gm current is
within 1% of its final value in 3.9 us (0.18 us before), inside the 20 us that the reference
itself is allowed to restart.

| compression bench | before: settle / return / ip1db | after: settle / return / ip1db |
|---|---|---|
| tt | 0.040 / -0.127 dB / no figure | 0.0053 / -0.0108 dB / -23.52 dBm |
| slow | 0.065 dB: no figure | 0.0088 / -0.0078 dB / -26.44 dBm |
| fast | 0.034 / -0.085 dB / -21.84 dBm | 0.0063 / -0.0036 dB / -21.63 dBm |

The other benches' settling gained as much: mixer bench at LO 0 dBm, settle_db 0.0153 -> 0.0015
(tt), 0.0222 -> 0.0030 (slow), 0.0182 -> 0.0013 (fast); frontend bench 0.0165 -> 0.0017 (tt),
0.0215 -> 0.0028 (slow), 0.0202 -> 0.0015 (fast). Mixer gain, quad current, IF common mode, vb_gm
and the supply bench's moves are unchanged within 0.025 dB, 0.5% and 1 mV (tt: 2.88 / 3.26 /
3.54 dB and 2.00 / 2.06 / 2.13 mA at LO -3 / 0 / +3 dBm, 1.90 mA with the LO off; supply_gm
3.82%, supply_quad 1.84%; frontend cg_db 19.89 dB). A 20 kohm, 19.5 pF hold gave return
-0.0072 dB and settle 0.0045 dB at tt: twice the MIM for a few thousandths of a dB.

**Run.** The compression, mixer (LO -3, 0, +3 dBm), supply and frontend benches with
`signoff sim ... --corner tt|slow|fast --samples 0`, before and after; scratch copies of the
compression deck that saved the bias nodes and T2's half-winding currents (10 ns window means),
an .ac deck with a 1 A AC current into the ib_quad node (and into gsink) at the operating
point, and a 12 us transient of the mixer and ref_cgm from en low (no RF, LO off) for the
start-up.
