# Bench: the cascade noise estimate

The stretch row `cascade_nf` (at most 7 dB, "cascade DSB noise figure, an estimate from .noise")
is judged on `benches/cascade_nf.sp`, whose post is `::kahsep::bench::cascade_nf` in
`meas/noise.tcl`. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the figure is an estimate: .noise on the whole circuit with the quad's LO held
still, combined over the LO period. Every figure below is from the whole circuit with the mixer
core's extracted layout (Magic's devices and wiring capacitance) and the other leaves as xschem
netlists.

## Method

Three static states of the quad, each an operating point with its own .noise run (output the
differential IF port, input the RF source, 0.3 to 3.5 GHz in 0.2 GHz steps, every device's
contribution written to a raw file):

- **a**, the LO held one way: the gates' difference vgd = v(gq_p) - v(gq_n) at its highest in a
  transient of the LO (0.460 V at tt);
- **b**, the other way: vgd at its lowest (-0.466 V at tt);
- **bal**, balanced, vgd = 0: all four switches conduct (the operating point with the LO pins at
  0 V).

**Holding the LO.** CLO1/CLO2 couple the LO to the gates, which RLO1/RLO2 bias at vbg, so a DC
level at the LO pins never reaches them (a DC sweep of the LO's differential voltage, as first
planned, moves nothing). A frozen instant of the LO is a charge on CLO; the deck holds it with
Igq, a DC current from gq_n into gq_p through RLO2 and RLO1 (the core's gate nets, reached by
their names): the gates move apart by Igq (RLO1 + RLO2) and their mean stays vbg's. An ideal
current source has no admittance and ngspice gives it no noise, so every small-signal path and
noise source of a held state is the circuit's own. It is a fixture of the bench, zero in the
transient and in the balanced state.

**The switching function.** A DC sweep of Igq (-120 to 120 uA) gives the quad's common sources
sp, sn against vgd. With a fixed pair current, d v(sp)/d vgd = (gm1 - gm2) / (2 (gm1 + gm2 +
gmb1 + gmb2)); scaled by its value with one switch off (the sweep's flat ends, 0.418 at tt) it is
p(vgd), from +1 to -1: the share of a small-signal current at sp that the gq_p switch passes
less the gq_n switch's. At tt p is 0.5 at |vgd| = 0.10 V, 0.9 at 0.19 V and 0.99 at 0.28 V.

**Weights and commutation**, over the last 8 LO periods of a 5 ns transient of the LO alone
(gmb/gm taken equal in both switches; the pair's transconductance sum constant):

    w_bal = < 1 - p(t)^2 >        the balanced time, each instant counted by 4 s1 s2: a pair
                                  sends (1 - p^2) times its balanced noise to the IF
    w_a   = < p^2, p > 0 >,  w_b = < p^2, p < 0 >,   w_a + w_b + w_bal = 1
    c1    = | < p(t) exp(-j 2 pi f_LO t) > |          (2/pi for a square wave of +-1)

**Combination.** For state s at frequency f: N_s(f) the whole output noise (V^2/Hz), S_s(f)
the RF source's part (50 ohm at 290 K), L_s(f) the IF side's part (every device whose
terminals all lie on if_p, if_n or the rails: the loads RL1, RL2 and caps of the core, found
by their nets in the run's netlist, and the bench's IF load), X_s(f) the bench's 2 kohm IF load
alone, a white current across the port, so X_s(f1)/X_s(f2) is the port's |Z(f1)/Z(f2)|^2.
An RF-band source (RF source, LNA, gm pair, T2) at f = f_RF (3.5 GHz) or the image f_IM = f_LO -
f_IF (2.9 GHz) reaches the port in a held state as N_s(f) - L_s(f); mixed down it is scaled by
c1/p_s and meets the port's impedance at f_IF:

    K_s(f) = (c1 / p_s)^2 X_s(f_IF) / X_s(f)
    N_IF   = sum_s w_s N_s(f_IF) + sum_{f_RF, f_IM} 1/2 sum_{a,b} K_s(f) (N_s(f) - L_s(f))
    S_IF   =                       sum_{f_RF, f_IM} 1/2 sum_{a,b} K_s(f) S_s(f)
    F_DSB  = N_IF / S_IF,   nf_dsb_db = 10 log10 F_DSB

The first sum is the IF-band noise (loads, switches, tail, the LO ports' 50 ohm) in each state
for the time it lasts; S_IF counts the source at both sidebands, each at its own conversion
gain. The conversion gain from the source's EMF, against Vs/2, is printed as a check:
cg_est_db = 10 log10(1/2 sum K_s(f_RF) S_s(f_RF) / (k T0 50 ohm)). The method follows the
time-averaged switch noise of "Noise in RF-CMOS mixers: a simple physical model" (H. Darabi,
A. A. Abidi) and the switching-function view of "Noise in current-commutating CMOS mixers"
(M. T. Terrovitis, R. G. Meyer), reduced to three static states.

**Left out.** Noise folded from the LO's harmonics (3 f_LO +- f_IF: T2's tuned network passes
little there); the RF-band sources' own 300 MHz noise counts in the held states as it would
statically (T2 couples little at 300 MHz; slightly pessimistic); the pair's transconductance
sum taken constant through the transition; the LO source's phase noise; mismatch (the run is at
the three corners only).

## Figures

Runs `signoff sim signoff/kahsep.toml cascade_nf --corner C --samples 0 --out
build/signoff/nf[-C]` on commit 06647c9 (tt and slow two at once, fast alone, on the shared
8-core machine). The LNA's own figure is the lna bench's (`signoff sim signoff/kahsep.toml lna
--corner C --samples 0`, same machine and netlists; the CI run in README "Results" gave the
same).

| | tt | slow | fast |
|---|---|---|---|
| nf_dsb_db (estimate) | 3.39 dB | 3.09 dB | 3.94 dB |
| LNA nf_db (lna bench) | 1.94 dB | 1.70 dB | 2.28 dB |
| RF band alone at 3.5 GHz, static (nf_rf_band_db) | 2.53 dB | 2.27 dB | 2.95 dB |
| cg_est_db (static) / frontend cg_db (CI run, README) | 19.86 / 20.35 dB | 19.21 / 19.54 dB | 19.34 dB / - |
| image's conversion gain (cg_image_est_db) | 12.65 dB | 13.19 dB | 11.88 dB |
| image's share of the source noise | 16.0% | 20.0% | 15.2% |
| held levels hold_a_v / hold_b_v | 0.460 / -0.466 V | 0.470 / -0.477 V | 0.447 / -0.453 V |
| w_bal, w_a, w_b | 6.55, 46.65, 46.80% | 5.24, 47.30, 47.46% | 8.01, 45.92, 46.06% |
| commutation c1 (2/pi: -3.92 dB) | -3.957 dB | -3.945 dB | -3.975 dB |
| output noise: source / RF band / IF band / total, nV/rtHz | 4.80 / 6.60 / 2.62 / 7.10 | 4.57 / 6.07 / 2.37 / 6.52 | 4.50 / 6.51 / 2.79 / 7.09 |
| run time | 1 min 41 s | 49 s | 53 s |

At tt the excess noise is mostly the RF band's (LNA, gm pair, T2 at 3.5 and 2.9 GHz); the IF
band adds 0.30 of the source's noise power: the loads RL1, RL2 (40% of the IF port's noise at
300 MHz) and, because T2's secondary is nearly a short at 300 MHz, the conducting switches'
own noise even when fully switched (about half of it); the balanced state adds only 9% to it.
The static conversion gain is 0.3 to 0.5 dB under the transient's: the figure errs high.

Checks of the method on the tt run's own files: the weights read 5 LO periods earlier (from
0.625 ns) agree within 1e-4; a balanced window counted as the time both switches carry over 10%
of the pair's small-signal current (7.6% at tt) instead of < 1 - p^2 > moves nf_dsb_db by under
0.001 dB; c1 against 2/pi moves the figure by under 0.01 dB.

Not run: mismatch samples, the box's points, the schematic core (`--schematic`), a longer
transient (`--at tlo=10n` voided at tt on the held state's operating point, below).

## Failures on the way

- **The LO held still at the LO pins did nothing.** Cause: CLO couples the LO; DC does not reach
  the gates. Fix: the current Igq between the gates (above).
- **The spectra were missing from the written noise file.** Cause: a noise run of several
  frequencies leaves two plots and makes the integrated one current. Fix: the deck writes the
  last plot but one, and the post checks that it is the "Noise Spectral Density Curves" plot.
- **Both gates guessed at 0.74 V ended in ngspice's transient fallback** (the first operating
  point, tt). Fix: the balanced state's guesses 20 mV apart (0.75 and 0.73 V); the solution is
  the circuit's, vgd = 0.
- **The IF loads' noise at 3.5 GHz counted as RF noise.** Cause: in a held state the loads'
  noise reaches the port at every frequency (3.4% of it at 3.5 GHz, 12% at 2.9 GHz at tt), but
  only its 300 MHz part reaches the IF. Fix: the IF side's contributions are taken out of the RF
  band (L_s), by the devices' nets in the run's netlist, since the extracted core's devices are
  renumbered.
- **Held states' operating points, open.** Over held levels 0.455 to 0.4675 V either way, 4 of 30
  tries at tt ended in the transient fallback (none of 30 at fast), which voids the run: with the
  gates guessed at the held levels, with the quad's sources guessed too, with fifteen core nodes
  guessed at the dc sweep's own solution, with itl1 = 500, and without a reload from the last
  solution (where a dc sweep started right after a transient or at Igq = 0 failed as well).
  Source stepping alone (gminsteps = 0) failed 11 of 21. A rerun of one point ends the same way,
  so the three corners of the row pass each time; other points (the box, mismatch, a longer
  transient) may void, as the frontend bench's do (docs/notes/sim-op-extracted-core.md).
