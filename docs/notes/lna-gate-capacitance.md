# LNA: the input network sized on the operating point's gate capacitance

**What failed.** The first cut of stage 1 added a 0.43 pF cap_cmim from M1's gate to its source
to set the input network, sized from the operating point's `cgg` of M1 (1.37 fF per RF unit,
0.14 pF for 100 units; with it the RF unit's fT would be about 75 GHz). Matched (S11 -23 dB),
the stage gave only 14.8 dB from Vs/2 to d1 instead of the 19 to 20 dB expected: the gate-source
voltage was 0.91 times Vs/2, where 1.7 was planned.

**Cause.** The kit's PSP model reports in `cgg` only the intrinsic charge; the overlap and fringe
capacitances are not in it. From Y parameters at 3.5 GHz (drain at its operating voltage,
5 mA), M1 has 0.48 pF of gate capacitance (4.8 fF per unit, 0.42 fF per um of width), of which
Cgd is 0.17 pF. With the cascode's Miller factor the input sees about 0.65 pF from the device
alone; the added 0.43 pF made about 1.1 pF, and the gain to d1 scales as 1/C at a fixed match.
The RF unit's fT is about 21 GHz from that capacitance (gm 0.63 mS per unit), not 75 GHz.

**Fix.** The gate-source cap was removed: M1's own capacitance is the whole input network; Lg
(3.6 nH) and Ls (0.5 nH) were re-tuned. Stage 1 then gave 17.5 to 18.5 dB to d1 at the same
match. Device capacitances in this project are taken from Y parameters, not from `cgg`.

**Runs.** Scratch ngspice decks of the LNA level with ideal 50 uA bias sources and a stand-in
for the gm pair (tt, 27 C): one AC probe of Vgs and d1, one Y-parameter deck of the 100-unit
device.
