# Mixer: quad tail current moved 18% between LO off and +3 dBm

**What failed.** With 40 um switches (L 0.13 um, the unit density at LO off) the quad tail
current was 1.83 mA with the LO off and 2.19 mA at +3 dBm (tt, 50 uA bias), and at slow the LO-off
current fell to 1.77 mA (-11%), outside the +-10% of review finding R1.

**Cause.** The tail voltage follows the quad gates: 0.12 V with the LO off, 0.34 V at +3 dBm (the
on switch is a source follower of the gate's LO peak). The tail unit (16 um / 1 um) keeps about
0.6 of its current change per volt of Vds in this range (drain-induced barrier lowering of the
halo-implanted long device), and at 0.12 V it was at the edge of saturation, where that slope is
steepest. Longer or wider tail units (2 um, 4 um; 32 um, 64 um) moved the figure by only 2 to
4 points.

**Fix.** Switches 80 um (20 fingers of 4 um): half the unit density at LO off, so the tail rests
40 mV higher (0.15 V at tt) and the sink is saturated; the +-0.21 V of LO on the gates still
commutates fully. The tail replica's drain is held by RQ2 at the tail's mid voltage (0.23 V), so
the spread is centred on 2.0 mA. Result at tt with ref_cgm: 1.90, 2.01, 2.06, 2.14 mA for LO off,
-3, 0, +3 dBm (-4.9% to +7.0%); conversion gain 2.89, 3.26, 3.55 dB at -3, 0, +3 dBm.

**Run.** Scratch transients in /tmp at lo = 0, 0.224, 0.316, 0.447 (tt, slow, fast, 50 uA
sources), then benches/mixer.sp with `--at lo=0,0.224,0.316,0.447` at tt.
