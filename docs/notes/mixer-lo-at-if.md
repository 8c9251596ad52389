# Mixer: the LO line at the IF under mismatch (review C9)

**What fails.** Nominally the 3.2 GHz line at the IF is 130 dB under the 300 MHz line, but over
the fixed-seed mismatch run it is -7 to -40 dBc in the mixer bench (samples 1 to 8 at tt,
`signoff sim ... mixer --corner tt --samples 8 --at lo_sweep=0`; sample 6 gives no figure, the
reference's own gm x R out of band): 0.05 to 2.5 mV against a 5.6 mV IF.

**Cause.** The two halves of T2's secondary share the quad's DC current through their centre
tap; the two switching pairs' offsets split it unequally, and each pair switches its own half
to the IF, so the difference (I_sp - I_sn) appears at the IF as a square wave at the LO
frequency. Sample 3: I_sp 1.067 mA, I_sn 1.037 mA (1.4 %), LO line 2.5 mV; sample 5: 0.02 %,
0.05 mV. Neither the LO drive (CLO 0.3 or 0.43 pF) nor T2 (5 : 2 or 9 : 3 nH) moves it
(-7.05 and -5.85 dBc in scratch copies of sample 3).

**Done.** Each switch is four instances (the kit draws one length error per instance), and
CIFP, CIFN (0.38 pF) roll the IF off at 3.2 GHz (about -4 dB on the line, under 0.1 dB at
300 MHz). The worst line (2.5 mV) is under the first cut's 6.4 mV in the whole front end, where
the IF is about 31 mV: about -22 dBc there. The mixer bench prints lo_if_dbc from its own IF,
which is six times smaller (4 mV at the gates), so its figure reads about 15 dB worse.

**Open.** A limit of -20 dBc in the front end (the line under 3 mV) is what this cut holds;
-40 dBc needs the halves' DC split held within 0.1 %: a current sink per half (two coils to
the sinks, with the centre tap left to CT) or a balancing loop. Listed in signoff/pending.
