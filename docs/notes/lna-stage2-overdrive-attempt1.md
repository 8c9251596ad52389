# LNA: M2's overdrive, attempt 1: narrower units (three times the density)

**Tried.** M2 and its replica built of a stage-2 unit 1.33 um wide (L 0.13 um) at the unit
current: the same 50 units and 2.5 mA, at three times the current density of the RF unit; RS2
22 ohm and the rest of lna_cs2 unchanged (scratch copy of the cells).

**Figure.** vov2_v 0.192 V at slow (0.227 at tt, 0.253 at fast): short of 0.2 V at slow, with
the reference current of slow (39 uA a unit). Stage 2's current against ib_lna2: 2.27% one
sigma over 40 seeds at tt, against 2% (the 6-unit replica of small units: 9.4 mV of threshold
mismatch a unit).

**Why it fell short.** The replica node ib of stage 2 sits at the Vgs of the denser unit plus
the source lift: 0.838 V at slow, 0.9 V, over the 0.71 V that a reference output can drive
there; the output lost a quarter of its current (177 uA for 234), M2 ran at 1.35 mA instead of
1.9 mA, headroom 13.7 mV, and the LNA gain fell to 13.3 dB at slow.

**Run.** Scratch lna_ac decks at slow, tt, fast and ff, 0.9 V, 105 C; 40-seed loop at tt.
