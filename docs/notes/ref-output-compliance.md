# ref_cgm: the outputs lose current when the replica sits near vdd

**What fails.** Each output (M5-M8, 3 PMOS units at W/L = 20, L = 2 um) stays within +-2% of
its value into a unit diode only over part of the range 0.3 V to vdd - 0.15 V that a stage's
replica may take: from 0.30 to 0.86 V at tt, 1.2 V (vdd - 0.34 V); 0.30 to 0.68 V at tt,
0.9 V; 0.41 to 0.71 V at slow, 0.9 V; 0.30 to 0.93 V at fast, 1.3 V; 0.30 to 0.65 V at the
fast process, 105 C, 0.9 V. Change against the unit-diode value:

| corner, vdd | diode load | at 0.3 V | at vdd - 0.25 V | at vdd - 0.15 V |
|---|---|---|---|---|
| tt, 1.2 V | 50.02 uA, 0.542 V | +0.9% | -3.0% | -6.4% |
| tt, 0.9 V | 49.81 uA, 0.541 V | +1.5% | -1.2% | -4.8% |
| slow, 0.9 V | 38.98 uA, 0.610 V | +2.7% | -0.6% | -3.2% |
| slow process, -40 C, 1.3 V | 39.13 uA | +1.3% | -3.7% | -6.1% |
| fast, 1.3 V | 63.16 uA, 0.466 V | +0.4% | -3.3% | -9.5% |
| fast process, 105 C, 0.9 V | 62.84 uA | +0.8% | -1.8% | -8.2% |

**Cause.** With 0.15 V across it the output PMOS leaves saturation: even in weak inversion a
PMOS needs about 4 kT/q (0.13 V at 105 C) for its current to come within 2% of saturation,
and these devices sit in moderate inversion (Vsg 0.53 V at slow). Into unit diodes the outputs
hold over the supply (0.5% from 0.9 to 1.3 V at each corner), because each output then sits
at the same Vsd as M3.

**Fix.** Keep each stage's replica node at or below about vdd - 0.25 V at 0.9 V and vdd -
0.35 V at 1.2 to 1.3 V (a unit diode sits at 0.47 to 0.61 V; a diode plus rppd should add no
more than about 0.1 V at slow, 0.9 V), and above 0.41 V at slow. Wider output PMOS would gain only a little at 105 C and add to the 10 pF on the gate
net.

**Runs.** A scratch ngspice sweep of one output's voltage (the other three into unit
diodes) on the cell's netlist at the corners above, outside the project.
