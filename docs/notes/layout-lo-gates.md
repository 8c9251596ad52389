# Layout: the wiring loaded the quad's LO gates

**Seen.** With the first retuned drawing (LO caps CLO1, CLO2 of 17 um, 0.43 pF), the mixer's gain
moved 0.55 dB between the LO at -3 and +3 dBm at fast and 0.57 dB at fast, 0.9 V (rows
mixer_lo_gain_spread and mixer_lo_gain_spread_crossing, 0.5 dB; the clean-clone CI run of commit
20c0afa, extracted core); the schematic gave 0.46 dB.

**Cause.** The gate nets gq_p, gq_n carry 32 to 37 fF of drawn wiring (the quad's gate tracks and
risers, the LO caps' bottom-plate tabs) beside the switches' own gate capacitance, so less of the
LO reaches the gates through the coupling caps and -3 dBm switches the quad less fully.

**Fix.** CLO1, CLO2 20 um (0.60 pF): 0.44 dB at fast and 0.43 dB at fast, 0.9 V (mixer bench runs
of 2026-12-23 and the CI run of 1339bc4, extracted core). The price: the tail current now moves
10.5% with the LO at slow (9.9% with 0.43 pF; row mixer_quad_lo_spread, pending).
