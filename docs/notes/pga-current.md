# PGA: the supply current is over 2.0 mA

**Row.** pga_current: the PGA's supply current (its vdd pin) at most 2.0 mA at tt, 1.2 V.

**Figure.** 2.71 mA at tt (the reference's own 0.72 mA apart); 1.91 mA at slow, 3.56 mA at fast
(the constant-gm current rises with the corner); with en low 0.035 uA at tt (pga bench on the
schematic, signoff sim of 2026-12-24).

**Cause.** 2.5 mA of it are the three pairs, 12, 6 and 6 RF units a side at the unit current
(51.7 uA a unit at tt): 12 for the noise at code 7 (note "PGA: the noise at code 7"), 6 and 6 for the
gain and the bandwidth into the next stage's 200 fF and 1 kohm a side (note "PGA: the bandwidth
at code 7"); the bias branches (vb, vcg, the PMOS line) take about 0.15 mA. At 0.9 V one stage
gives 10 dB or less, so 21 dB and the ladder's 0.5 dB and the couplings' 1 dB of loss take
three stages (design review E1).

**Tried.** 12, 5 and 6 units (stage 2's loads 1080 ohm): 2.60 mA, the bandwidth 532 MHz at
slow (scratch .ac runs of the netlist); the 6 units of stage 2 now cost 0.1 mA for 13 MHz.

**Left.** The budget with the noise and the bandwidth rows met needs about 3 mA in this
architecture at 0.9 V; see those notes.
