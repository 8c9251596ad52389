# Mixer: slow settling after the LO starts

**What failed.** When the quad gate DC was first taken from the ib_gm node (with the gm sink's
gate on an rppd divider across the gm replica), the conversion gain drifted by 0.01 to 0.014 dB
per 10 ns window at slow: settle_db (then computed in the deck by ngspice's own integrals) = 0.025 to 0.034, against the 0.05 dB limit of the
bench conventions (Kahsep architecture, "Bench conventions"), with little margin.

**Cause.** The LO pumps charge into the quad gates through their nonlinear capacitance when it
starts; that charge returns through the LO feeds into the node that sets the gate DC. That node
also held the gm sink's gate divider (26 k and 28 k onto 6 pF of sink gate): an 80 ns node, which
turned a millivolt kick into a drift of the gm current over the whole run.

**Fix.** The gm sink's gate moved to the tail bias line (the ib_quad node, with the quad tail);
the ib_gm node keeps only the gm replica (a diode on a resistor, about 2 ns with its 2 pF
bypass CQB). The LO feeds went from 10 k to 3 k (gate DC back in about 1 ns) and the vb_gm filter
from 10 k to 2 k. Remaining: the tail bias line (10.6 pF of sink gates on the replica's 1/gm)
takes a small kick through the tail sink's gate-drain capacitance when the tail rises with the
LO, and relaxes in about 20 ns: settle_db = 0.015 (tt), 0.022 (slow), 0.018 (fast) with
ref_cgm at 0 dBm, 0.032 at fast with a +3 dBm LO and 50 uA bias. Under the limit; a shorter tail
unit would shorten it at the cost of the tail's output resistance. That kick later broke the compression
bench's return step; the gm sink's gate now sits on its own held node (see "Mixer: gm current
moved by the tail's swings").

**Run.** benches/mixer.sp (signoff sim, slow, ref_cgm), and a copy of its deck in /tmp that
printed the 10 ns window averages of the bias nodes.
