# Mixer: a quad replica driven by the LO (mixer_quad_lo_spread, attempt 1 of 3)

**What is missed.** Row mixer_quad_lo_spread (the quad tail current at LO -3, +3 dBm and off
against its 0 dBm value, largest move; 10%): 10.5% at slow on the drawn core (design review D5).
On the schematic core with this branch's start-up and R1 (mixer bench at slow, `--at temp=-40
--at vdd=0.9 --at lo_sweep=1`, 2026-12-24) the tail carries 1.546, 1.670, 1.737 and 1.830 mA
with the LO off, at -3, 0 and +3 dBm: the LO off is 11.0% under 0 dBm and sets the figure.

**Cause** (note "Mixer: quad tail current moved 18% between LO off and +3 dBm"). The tail's
voltage follows the LO's peak on the quad gates (the on switch is a source follower), 0.175 V
with the LO off at slow and about 0.1 V higher at 0 dBm, and the tail sink MT (L 1 um, weak
inversion) gains about 1% of current per 10 mV of Vds there (drain-induced barrier lowering; at
-40 C the weak-inversion slope is steepest). Its replica MTQ sits under MQC, whose gate is the
quad gates' DC level vbg: it holds MTQ's drain at the LO-off tail level, whatever the LO does.

**Change** (scratch only, not kept). The replica's cascode MQC (32 um, gate vbg) split into two
halves of 16 um with their gates on the quad gates gq_p and gq_n: the replica's on half then
rectifies the LO as the quad's on switch does, so that MTQ's drain tq follows the tail at every
LO level and the line gt holds MT's current against it.

**Run.** The mixer bench at slow and at tt on the schematic core (`signoff sim` of a scratch
configuration, `--at lo_sweep=1`, 2026-12-24).

| | LO off | -3 dBm | 0 dBm | +3 dBm | largest move |
|---|---|---|---|---|---|
| slow, before | 1.546 mA | 1.670 mA | 1.737 mA | 1.830 mA | 11.0% |
| slow, LO-driven replica | 1.546 mA | 1.553 mA | 1.563 mA | 1.606 mA | 2.7% |
| tt, LO-driven replica | - | 2.040 mA | 2.069 mA | 2.133 mA | 3.1% (+3 dBm) |

**Result.** The tail current holds within 3% over the LO levels, but the gain does not settle:
at -3 dBm the windows read 3.94698, 3.94584, 3.94401 dB at slow and 3.07179, 3.07074, 3.06924 dB
at tt, a fall of 1.1 to 1.8 mdB a window that grows (ratio 1.6 and 1.4), which the settle check
(meas/figures.tcl) refuses: the bench gives no figure at either corner. With the replica on the
LO, gt must move after the LO starts to reset MT's current, and gt (35 k of R1Q, MT's 1008 um of
gate, CNF's filter into MNB) takes hundreds of nanoseconds, and gt also reaches vbg through RNF and MNB; which of the two
paths moves the gain was not separated here. At 0 dBm (lo_sweep = 0) the gain settled (settle_db
0.0042 at tt). The LO-driven halves also load the LO nodes with 10% more gate (16 um on each
against the quad's 160 um) and would bring the LO's nets into the bias rows of the layout. Not
kept; a faster gt line would undo the hold that the note "Mixer: bias lines and replica stacks"
put there against the LO's start.
