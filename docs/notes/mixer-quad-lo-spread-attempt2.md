# Mixer: a longer tail unit (mixer_quad_lo_spread, attempt 2 of 3)

**What is missed.** Row mixer_quad_lo_spread (10%): 10.5% at slow on the drawn core, 11.0% on
the schematic core with this branch's start-up and R1 (LO off 1.546, 0 dBm 1.737 mA at slow;
note "Mixer: a quad replica driven by the LO", attempt 1). The tail sink MT (L 1 um) gains
about 1% of its current per 10 mV of Vds from drain-induced barrier lowering, which a longer
channel lowers.

**Change** (scratch only, not kept). The tail unit at L 2 um and twice the width, so that its
current density per square and its weak-inversion Vdsat stay: MT 2016/2 um (84 fingers of
24 um), the replicas MTQ0/MTQ1 48/2 um each (2 fingers of 24 um: single 48 um fingers came to a
ratio of 30 Iu against 40, from the narrower fingers' threshold). MNB, which draws the local
mirror's current from the tail line gt at four times its density, went to 200/2 um with it, and
RGS from 15.7 to 12.2 um, to bring vb_gm back under 0.75 V (with the longer units gt moved and
vb_gm came to 0.782 V at slow).

**Run.** The mixer bench at slow on the schematic core (`signoff sim` of a scratch
configuration, `--at temp=-40 --at vdd=0.9 --at lo_sweep=1`, 2026-12-24); the bench's post
refused the run, because the measurement code picks the tail's fingers by their L of 1 um
(meas/benches.tcl); the figures below are from its raw files by the same procedures
(::kahsep::bench::mixer_run, tail_current) and from core_op.txt.

| slow | LO off | -3 dBm | 0 dBm | +3 dBm | largest move | gain at 0 dBm | settle_db (+3 dBm) |
|---|---|---|---|---|---|---|---|
| L 1 um (this branch) | 1.546 mA | 1.670 mA | 1.737 mA | 1.830 mA | 11.0% | 4.112 dB | 0.0005 |
| L 2 um | 1.591 mA | 1.705 mA | 1.766 mA | 1.852 mA | 9.9% | 4.113 dB | 0.0152 |

vb_gm 0.746 / 0.735 / 0.718 V at slow / tt / fast (0.739 / 0.737 / 0.735 V at L 1 um); MT 65 mV
over its Vdsat at slow; MPO 38 mV over its Vdsat at slow (51 mV at L 1 um); the sinks MGS, MGR
38 and 35 mV (32 and 29 mV).

**Result.** 9.9% at slow, under the row's 10% by 0.1 point, on the schematic; the drawn core read
0.5 point under its schematic before, so about 9.4% is what the layout might give. What it costs:
four times the tail's gate area (4032 against 1008 um^2 of gate) and capacitance on gt, whose
settling after the LO's start grew thirty-fold (settle_db 0.0152 against 0.0005 at +3 dBm, limit
0.05); a new vbg generator slope (vb_gm falls 28 mV from slow to fast instead of 4 mV); MPO
under its 50 mV at slow; a row of 84 fingers of L 2 um (about 200 um) where MT's 42 fingers
take 58 um of a 180 um wide core; and the measurement code's table of the core's devices
(L 1 um for MT and MTQ) changed outside this branch. Not kept: the margin is 0.1 point and the
cost falls on rows that are met (MPO's headroom, the bias's settling).
