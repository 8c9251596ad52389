# ref_cgm: low phase margin of the OTA loop with a larger tail

**What failed.** With the OTA tail M9 at 0.3u/0.3u (about 5 uA at tt) the loop that holds
e = a crossed over at 11 to 18 MHz with 39 deg of phase margin at ss, -40 C, 1.3 V and 42 deg
at ff, -40 C, 1.3 V.

**Cause.** The dominant pole is the PMOS gate net g (about 10 pF of PMOS gates, the OTA's output
resistance); the second is e, where M4 (80 um wide) and the degenerated M2 leave a high
impedance and about 0.15 pF. A larger tail raises the OTA's gm and so the crossover, into
that second pole. A cmim from g to vdd helped little (5.4 pF gave 51 deg).

**Fix.** Tail M9 at 0.3u/0.13u (1.7 uA at tt): loop gain 38 to 53 dB, crossover 2.3 to
6.9 MHz, phase margin 65 to 78 deg over tt, ss and ff at -40, 27 and 105 C, vdd 0.9 and
1.3 V. No compensation cap is needed. The OTA still sources at least 8 uA below the operating
point (no latch, see the note on the OTA latch).

**Runs.** Scratch ngspice .ac on a copy of the cell's netlist with the loop broken at the OTA
output by a 1 GH inductor and driven through a 1 F capacitor, the OTA output loaded by copies
of the six PMOS gates (not kept in the project). The enable bench's restart (0.10 us at tt, no
overshoot above 2%) is the closed-loop check inside the project.
