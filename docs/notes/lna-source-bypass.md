# LNA: a bypassed source resistor made the input unstable below the band

**What failed.** Stage 1 got a DC degeneration resistor RS1 (7 ohm, with the 1.1 ohm of Ls about
40 mV at 5 mA) for mismatch, bypassed at RF by a 40 pF cap_cmim in series with Ls. The LNA's
least stability factor mu fell from 1.005 to -1.02, at 0.56 GHz (lna_ac, tt).

**Cause.** Between the corner of RS1 || CS1 (0.57 GHz) and the frequency where Ls takes over
(1.1 GHz, Ls with 40 pF), the source network is capacitive. A capacitive source impedance
Im(Zs) < 0 gives the input a real part gm Im(Zs) / (w Cgs) < 0: a negative resistance (about
-250 ohm near 0.56 GHz).

**Fix.** The source network must stay inductive at every frequency: the most negative reactance
of RS1 || CS1 is RS1 / 2 at its corner 1/(RS1 CS1), where Ls gives Ls / (RS1 CS1); so
CS1 <= 2 Ls / RS1^2 = 20 pF. CS1 is 15 pF: mu_min 1.038 at 20 GHz again, and at 3.5 GHz RS1 ||
CS1 adds 1.1 ohm of real part (about the loss of Ls itself) and -2.6 ohm of reactance, taken up
by Ls and Lg. S11 -16.5 dB at tt.

**Runs.** Scratch ngspice decks of lna_ac (tt) with CS1 at 40, 15 and 10 pF; the frequency of
mu's minimum printed beside it.
