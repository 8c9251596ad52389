# Mixer: resistor level shifts in the bias replicas (headroom at slow, current at fast)

**What failed.** The first bias replicas made each sink's gate and the stage's gate DC from a
chain of rppd level shifts under the reference current: ib_gm -> R -> sink gate -> R -> replica
drain, and the same for ib_quad and the quad gates. At slow (ss, 0.9 V, -40 C) the two nodes fed
by the reference mirrors sat at 0.78 V, above the 0.75 V that the mirror outputs allow (Kahsep
design plan, "Headroom at slow"). At fast (ff, 1.3 V, 105 C) the gm pair drew 2.70 to 2.98 mA
against 2.5 mA (+8 to +19%), while tt and slow were within -5%.

**Cause.** The resistor drops stood for a MOS Vgs (vb_gm - cs = Vgs of the pair; the replica's
drain had to sit at the sink's Vds). A resistor drop follows the rppd corner and the current; the
Vgs follows the MOS corner and temperature. At fast the replica's drain ended 30 to 40 mV below
the sink's drain, and a tail unit near the edge of saturation moves about 3% per 10 mV of Vds.
The same chain had to lift the top node by a whole Vgs plus the sink Vds, which at slow is 0.63 V
plus 0.15 V.

**Fix.** The gm side is a MOS replica: one RF unit, diode-connected at ib_gm = 50 uA, on a
1.8 kohm rppd (MGU, RGS). vb_gm = Vgs(unit) + 0.09 V, so the pair's common source cs sits at
0.09 V plus the pair's own DIBL step (about 30 mV), by the same device at every corner. Both
sinks take their gate from one tail-unit replica fed by ib_quad (MTR, its drain 0.14 V under its
gate by RQ2, at the tail's mid voltage); the gm sink MGS has 57 units, since at cs (0.11 V) a
tail unit carries 0.88 of the replica's current. The quad gates take their DC from the ib_gm
node through the LO feeds (the quad at LO off runs at half the unit density, so the tail rests
about 40 mV over cs). At slow the ib_gm node is now at 0.73 V and ib_quad at 0.44 V; the gm
current is 2.43 to 2.50 mA at tt, slow and fast with 50 uA bias, and within -3.8/+1.0% from 0.9
to 1.3 V at tt with ref_cgm.

**Run.** Operating-point decks in /tmp at tt, slow and fast, vdd 0.9 and 1.3 V (ideal 50 uA
sources): first chain 2.32-2.37 mA (tt), 2.38-2.41 (slow, node at 0.78 V), 2.70-2.78 and later
2.86-2.98 (fast); final core in benches/mixer.sp (50 uA stand-in and ref_cgm, tt, slow, fast).
