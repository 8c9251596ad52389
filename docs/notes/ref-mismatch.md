# ref_cgm: mismatch moves the reference current by 6.5% (one sigma)

**What fails.** In a 40-sample mismatch run at tt (the kit's mos_tt_mismatch, res_typ_mismatch
and cap_typ_mismatch, seeds 0 to 39) the reference current had a mean of 49.1 uA and a
standard deviation of 3.2 uA (6.5%), from 42.5 to 56.5 uA: 21 of 40 samples lie outside the
47.5 to 52.5 uA band that every bench needing the reference is held to. gm*R varied by 4.6%
(one sigma). The outputs follow M3 within 0.16 uA (one sigma).

**Cause.** M1 is one RF unit (4u/0.13u, design review R8), whose threshold mismatch is
3.9 mV*um/sqrt(W*L) = 5.4 mV; M2 (four units) adds 2.7 mV. The loop runs in moderate
inversion with an effective voltage of about 40 mV (dI/I per volt of M1-M2 threshold
difference), so these millivolts become several percent. The OTA's offset (4.9 mV, one
sigma, input pair 8u/0.13u) moves M2's drain and adds about 1.4%.

**Fix.** None inside the cell that keeps M1 a single unit: a larger M1 would no longer be
the RF unit. The mismatch run of the front end (conversion_gain_mismatch, eight samples)
will see the reference current spread this much; its +-5% check on iref_ua should be read
against this spread or widened for mismatch samples. The gm*R spread is what reaches the
stages' gain.

**Runs.** A scratch ngspice mismatch loop (setseed 0 to 39, operating point) on the cell's
netlist with unit-diode loads, outside the project.
