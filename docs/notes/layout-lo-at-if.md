# Layout: the LO at the IF from the quad's wiring

**Seen.** The first drawing of the mixer core gave the LO line at the IF at -22.7 dBc in the
frontend bench at tt (1.2 V, 27 C; the schematic: -74 dBc), within 2.7 dB of the row lo_if's
-20 dBc before any mismatch, and -21.3 dBc at tt, 105 C, 0.9 V (scratch runs
`signoff sim signoff/kahsep.toml frontend --corner tt --samples 0` on the extracted core).

**Cause.** Coupling that one IF line saw and the other did not: over each quad row the tracks
ran if_p, if_n, gq_p, gq_n, so if_n lay 0.8 um from gq_p for the array's 30 um and if_p had no LO
neighbour; the risers beside the array had the same order (if_n beside gq_p); and the IF caps
CIFP, CIFN sat in one column with the LO caps, CIFP next to CLO2 (lo_n). A double-balanced quad
cancels the LO at the IF only as far as the two IF lines see the two LO phases alike.

**Fix.** A vss shield between the IF and LO wiring: a Metal3 track over each quad row between
the IF and gate tracks, and a Metal4 riser between the IF and LO risers, tied to the substrate
tie under the array; the LO tracks moved one track further out; the IF caps side by side above
the LO caps, each as far from them. Result (scratch run, same bench, tt): -56.9 dBc, the
conversion gain 19.72 dB.
