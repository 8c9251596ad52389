# ref_cgm: the first start-up left the reference dead at slow

**What failed.** The first start-up branch injected current from the PMOS gate net g into
M1's drain a (injector M16 with its source on a, 1u/0.13u). From a 10 us supply ramp the
reference ended at 0.36 uA at slow (ss, 0.9 V, -40 C) instead of 39 uA, and took 20 us to
settle at tt.

**Cause.** With its source on a, the injector lost gate drive as a rose (Vgs = s1 - a, and
body effect on top), so it carried only 0.07 to 0.3 uA and could not pull g down. The OTA
that holds e = a has its tail fed from a, so at such small currents it did nothing to help,
and its load pulled g up. The sensor (M15, gate on a) also tripped early, because its
pull-up (M14) is weak at a low supply.

**Fix.** The injector now pulls g to vss (source on vss, 0.5u/0.13u): g falls, every PMOS
turns on, a and e rise and the OTA takes over. The sensor M15 (0.3u/0.13u, a mirror of M1
at about 1/13) against the pull-up M14 (0.15u/10u, 0.2 to 0.8 uA) trips only when the core
already carries a few uA. The start-up bench then gave 9.1 us at tt with the injector at
1.4e-5 uA at 60 us (signoff sim, startup, tt), and 11.70 us at slow and 8.05 us at fast,
read from those runs' logs (their post step rejects the final current, see the note on the
reference current at slow and fast).

**Runs.** Scratch ngspice transients of the cell's netlist from a 10 us ramp at tt, ss -40 C
and ff 105 C (not kept in the project); the fix was then run through the startup bench.
