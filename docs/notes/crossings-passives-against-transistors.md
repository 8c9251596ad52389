# Crossings: slow transistors with fast passives run out of headroom

**What failed.** `make crossings` (2026-12-23, 45 runs, schematic; the record is
docs/crossings.md) ran each block's shortest bench at five crossings that the three corners and
the box rows do not reach. Every run gave its figures, and five rows that hold at every corner
missed:

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| ss, bcs, 0.9 V, 105 C | lna_headroom | 33.8 mV | >= 50 mV |
| ss, bcs, 0.9 V, -40 C | lna_headroom | 45.3 mV | >= 50 mV |
| ff, wcs, 1.3 V, 105 C | lna_headroom | 46.2 mV | >= 50 mV |
| ss, bcs, 0.9 V, 105 C | mixer_vdsat_margin | 30.5 mV (37.0 at -40 C) | >= 50 mV |
| ss, bcs, 0.9 V | mixer_bias_headroom | 0.767 V (0.764 at -40 C) | <= 0.75 V |
| ss, bcs, 0.9 V, 105 C | supply_m2 | 5.51% | <= 5% |
| ff, wcs, 1.3 V, -40 C | lna_r_d1_high | 101.8 ohm (100.1 at 105 C) | <= 100 ohm |

The conversion gain itself holds at every crossing: 17.99 to 19.47 dB (frontend runs of the
same record), inside the 17.63 to 20.03 dB of the corners, the box and the mismatch run.

**Cause.** A constant-gm reference sets gm = 1.93/R_ref, so the current follows the reference
resistor's corner: with bcs passives R_ref is low and at ss the transistors need more current for
that gm. The reference current is 48.2 uA (-40 C) and 62.0 uA (105 C) at ss with bcs passives,
against 37.9 and 49.1 uA at the same points with wcs (frontend operating points). Every stage
then carries about 27% more current in the same 0.9 V, and the headroom rows, designed at the
slow corner's lower current, fall short. R_d1 at ff with wcs passives is the rppd's high sheet
resistance itself.

**Fix.** Not made yet; the rows are listed in signoff/pending (`crossing_misses`). The headroom
belongs to the stage designs: either the replicas and sinks sized for the ss-bcs current, or a
reference whose current is held within a band over the passives' corner as well as gm*R.

**Rerun on the drawn core.** `make crossings` of 2026-12-24 (commit a4c5557 (a commit that was not kept: its work is in 2c7a280, and the commits between it and that one changed documents and pending rows, by their messages) with the pending
list's changes, 180 runs, 8 at a time, 10 min 56 s; docs/crossings.md), the mixer core as its
extracted layout. The conversion gain holds at every crossing: 18.33 to 20.05 dB (frontend runs
of that record). The same rows miss, with the drawn core's figures, and one more:

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| ss, bcs, 0.9 V, 105 C | lna_headroom | 33.8 mV | >= 50 mV |
| ss, bcs, 0.9 V, -40 C | lna_headroom | 45.3 mV | >= 50 mV |
| ff, wcs, 1.3 V, 105 C | lna_headroom | 46.2 mV | >= 50 mV |
| ss, bcs, 0.9 V | mixer_vdsat_margin | 35.3 mV at -40 C, 43.1 mV at 105 C | >= 50 mV |
| ff, wcs, 1.3 V, -40 C | mixer_vdsat_margin | 44.5 mV | >= 50 mV |
| ss, bcs, 0.9 V | mixer_bias_headroom | 0.763 V at -40 C, 0.780 V at 105 C | <= 0.75 V |
| ss, bcs, 0.9 V, 105 C | supply_m2 | 5.52% | <= 5% |
| ss, bcs, 0.9 V, -40 C | mixer_gain_top | 4.048 dB | <= 4 dB |
| ff, wcs, 1.3 V | lna_r_d1_high | 101.8 ohm at -40 C, 100.09 ohm at 105 C | <= 100 ohm |

The mixer's gain at the cold ss-bcs crossing is new: 4.048 dB against 3.49 dB in the
schematic's record of 2026-12-23 (the mixer's gain rose with the drawn core and its retuned
bias, 3.57 dB at tt now), and the reference's 27% more current at that crossing lifts the pair's
and the quad's gm further.
The cause of the others is the one above; the mixer's sink margin at the corners is out of reach
with the pair at the RF unit's density (docs/notes/mixer-vdsat-margin-attempt1.md to 3). The
whole circuit's operating point converges at all 135 points of the box with every process and
passive corner (132 by gmin stepping, 3 by source stepping, no transient fallback). Still listed
in signoff/pending (`crossing_misses`).
