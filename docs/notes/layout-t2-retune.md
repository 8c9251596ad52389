# Layout: T2's tuning moved with the extracted wiring

**Seen.** On the first extracted core, T2's network peaked at 3.38 GHz at tt and 3.23 GHz at
slow, and the gain at 3.5 GHz fell 0.62 dB under that peak at slow (row mixer_t2_cap_cost:
0.3 dB); the schematic had its peak at 3.53 GHz (scratch mixer bench runs, LO off).

**Cause.** The drawn wiring loads the tuned nodes more than the schematic's estimated wire
loads did (15 fF a node): 34 to 37 fF on dp and dn, 58 to 60 fF on sp and sn, and 16 fF from sp
to sn (the extraction's capacitors to each node), mostly the quad's Metal3 tracks and the Metal4
risers that carry sp and sn to the top edge, where T2 sits.

**Fix.** Less cap_cmim in the tuning, the wiring taking its place: CP 11 -> 10.4 um a side
(0.18 -> 0.16 pF), CS 6 -> 4.5 um (0.054 -> 0.030 pF). Tries at tt (scratch runs): CP 10, CS
3.5 put the peak at 3.68 GHz (0.19 dB at 3.5 GHz; 3.51 GHz at slow); 10.4 and 4.5, the record in
the mixer bench runs of the sign-off (README "Results").
