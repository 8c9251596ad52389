# LNA: M2's overdrive, attempt 3: a longer gain device

**Tried.** M2, its replica and MN2 at L = 0.26 um (twice the RF unit's length), 4 um fingers, at
the unit current: half the W/L density with the replica node within the output's compliance.

**Figure.** vov2_v 0.129 V at slow (0.148 at tt, 0.184 at fast): the overdrive moves by 10 mV
only, as the device stays in moderate inversion. Stage 2's current against ib_lna2 1.15% one
sigma over 40 seeds.

**Why it fell short.** Far from 0.2 V; and the longer device costs 1.1 dB of LNA gain at tt
(more gate capacitance against CC), its replica cascode drops 5 mV under its Vdsat at fast,
105 C, and a gm device at another length than the reference unit loses the constant-gm tracking
of design review R8.

**Run.** Scratch lna_ac decks at slow, tt, fast and ff, 0.9 V, 105 C; 40-seed loop at tt.
