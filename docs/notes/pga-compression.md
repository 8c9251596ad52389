# PGA: the output 1 dB compression point is under 300 mV at 0.9 V

**Row.** pga_p1db_c7 and pga_p1db_c0: the output 1 dB compression point at 300 MHz, peak
differential, at least 300 mV at 0.9 V (codes 7 and 0).

**Figure.** At 0.9 V: 220 and 220 mV at tt (27 C), 186 and 185 mV at slow, 249 and 272 mV at
fast (105 C); 229 mV at tt, 1.2 V (pga bench on the schematic, signoff sim of 2026-12-24; codes 7
and 0, the transient staircase of benches/pga.sp).

**Cause.** The input attenuator holds every code's signal at the amplifier's input to the same
level, so both codes compress in the amplifier's last stage: stage 3 gives 3.8 dB into the next
stage's 1 kohm a side, and for 300 mV out its pair's gates see about 190 mV peak differential,
where an undegenerated pair at the unit's gm/Id of about 12 compresses by 1 dB. At 0.9 V the
pairs' Vds is 0.2 V at slow, which compresses sooner still.

**Left.** Stage 3 degenerated (its tails then shunt the degeneration at 0.9 V: note "PGA:
switched degeneration does not hold its ratio at 0.9 V") with the current to keep its gain, or
more gain in stage 3 (its pole is already the lowest): not tried in this first cut.
