# Measurement code: the operating-point check was a table of three corners

**What failed.** The check of design review R6 held every run's reference current to +-5% of
its value at tt (27 C), slow (-40 C) and fast (105 C). Any other point of the range (ss at
105 C, ff at -40 C, any supply with another temperature) gave no figure ("the design current
is known at -40 C only"), and so did every mismatch sample whose reference moved more than 5%
(5 of 8 at tt). Crossings, the model and the mismatch row could not be measured (Kahsep design
review of the first cut, C2).

**Cause.** A constant-gm reference fixes gm*R, not its current; the current moves 39 to 63 uA
over the range and several percent under mismatch. A table of expected currents only knows
the points it lists, and it judges the wrong quantity.

**Fix.** The check now reads what the run itself shows (meas/figures.tcl, check_op;
meas/design.tcl): gm*R of the reference device within +-10% of its design value, the
regulating amplifier's inputs within 20 mV (in regulation they differ only by its offset),
the start-up injector under 1 uA, and no fallback or error in the log. The reference current
is printed and not judged. The start-up bench judges its final state the same way. Each way
the check fails has a tcltest case with a hand-written log (tests/post.test: partial current,
dead core, latched amplifier, injector left on, missing figures; and a mismatch sample at
55.4 uA and runs at other corners and temperatures that must pass).

**Runs.** `signoff sim signoff/kahsep.toml reference --corner slow --at temp=105 --samples 0`
(before: no figure; after: gm*R 1.7505, amplifier inputs -11.9 mV apart, injector 1.9e-5 uA);
`... reference --corner tt --samples 8` on the first cut's reference: 7 of 8 samples give a
figure, one (gm*R 1.596, 10.2% low) is refused, which is the first cut's mismatch (C1), not
the check.
