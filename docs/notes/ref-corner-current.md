# ref_cgm: the reference current leaves the 47.5 to 52.5 uA band at slow and fast

**What fails.** Every bench that needs the reference gives no figure at slow and fast: its
post step finds iref_ua outside +-5% of 50 uA (the reference, enable bench) or the final
current outside +-10% (the start-up bench). Measured: 38.98 uA at slow (ss, 0.9 V, -40 C,
rppd wcs) and 63.16 uA at fast (ff, 1.3 V, 105 C, rppd bcs), while gm*R, the figure the
specification holds, stays at 1.7921 and 1.7410 against 1.7783 at tt (+0.8%, -2.1%).

**Cause.** This is what a constant-gm reference does: it fixes gm = 1.78/R1, and the current
that gives that gm moves with mobility, threshold and temperature (the gm/I of M1 changes by
about 1.3 times between -40 and 105 C) and with R1's own corner (rppd alone moves the
current by -13% at wcs and +15% at bcs, tt, 27 C). No circuit can hold both gm*R within
+-5% and the current within +-5% of one value over these corners; the stages need the
former (Kahsep architecture, "Constant gm": each stage's gm tracks 1/R_ref).

**Fix.** The band that the measurement code holds a run to is now the reference's own value
at the run's corner (meas/design.tcl: 50.0 uA at tt, 39.0 uA at slow, 63.2 uA at fast, from
the reference bench at each corner), still +-5%, and a corner or temperature without a value
is an error. The circuit itself starts and runs at both corners: start-up 11.70 us (slow) and
8.05 us (fast), restart from en 0.99 and 0.21 us, injector under 0.003 uA.

**Runs.** signoff sim of the reference, startup and enable benches at slow and fast (the
enable bench through a private configuration); figures read from each run's log, where the
deck prints them before the post step rejects the run.

**Later (design review C2).** That table of three corners is gone: the measurement code no
longer holds the current to any value. It judges the run's own operating point, gm*R of M1
with R1 in its band, the regulating amplifier's inputs balanced, the start-up injector off, and
no fallback in the log (meas/figures.tcl, `check_op`; docs/notes/meas-op-check-corner-table.md),
so every point of the range and every mismatch sample gives its figure.
