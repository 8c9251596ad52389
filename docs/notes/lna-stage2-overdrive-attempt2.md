# LNA: M2's overdrive, attempt 2: four times the density and heavier degeneration

**Tried.** Stage-2 unit 1.0 um wide (four times the density of the RF unit) for M2 and its
replica, and RS2 40 ohm to bring the stage's mismatch back under 2% (gm RS2 near 1).

**Figure.** vov2_v 0.206 V at slow: over 0.2 V. Stage 2's current against ib_lna2 1.91% one
sigma over 40 seeds at tt.

**Why it fell short.** The overdrive figure is met only by a starved stage: the replica node
sits at 0.857 V at slow, 0.9 V; the reference output gives 139 uA of its 234 uA, M2 runs at
1.05 mA, headroom -37 mV (M2 and its replica in triode), and the LNA gain is 9.2 dB at slow
(16.3 dB in the design), 11.6 dB at tt. Even at tt the replica node is 0.94 V.

**Run.** Scratch lna_ac decks at slow, tt, fast and ff, 0.9 V, 105 C; 40-seed loop at tt.
