# ref_cgm: the start-up sensor let the injector stay on at slow

**What failed.** With the sensor M15 at 0.15u/0.13u and the pull-up M14 at 0.15u/4u, the
injector M16 still carried 1.2 to 3.7 uA at slow (ss, -40 C) for vdd 1.1 to 1.3 V once the
core was running, and the reference current rose with it (39.1 to 59.1 uA, gm*R 1.87 to
2.38): the design review's R5 case of an injector that never shuts off.

**Cause.** At ss and -40 C the narrow 0.15 um sensor could not sink the pull-up's 1.2 to
1.9 uA (which grows with vdd), so s1 stayed high enough to keep the injector on.

**Fix.** Pull-up M14 lengthened to L = 10 um (0.2 to 0.8 uA over the corners and supplies)
and sensor M15 widened to 0.3 um. The injector's current with the core running is now
1.4e-5 uA at tt and at most a few nA at fast (105 C); the reference bench prints it as
istart_ua and the startup bench as istart_final_ua.

**Runs.** Scratch ngspice operating points of the cell's netlist at tt, ss -40 C and ff
105 C for vdd 0.9 to 1.3 V (not kept in the project).
