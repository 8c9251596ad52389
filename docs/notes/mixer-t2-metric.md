# Mixer: T2 tuned on the wrong current

**What failed.** The first .ac sweep of T2's inductances and tuning capacitors ranked the
candidates by the secondary winding's differential current. The best of them (a large
capacitor across the secondary) showed 15 mS from gp-gn, twice the gm pair's own gm/2, and would
have been chosen.

**Cause.** With a capacitor across sp-sn, most of the winding current circulates through that
capacitor and never reaches the quad: the winding current of a resonant secondary is Q times the
load current. The quad's input (the switches' sources) is what converts.

**Fix.** The figure of merit became the quad's differential drain current, with the LO frozen in
one state (gates at the bias +-0.27 V, in a copy of the core netlist with 0 V sense sources in
the drains). On that figure the best candidates give 7 to 8 mS and the chosen T2 (5 nH : 2 nH,
0.3 pF across each winding) gives 7.6 mS (final core) with one peak at 3.49 GHz from 2 to 6 GHz.

**Run.** Scratch .ac decks in /tmp (1344-point sweep of lp, ls, cp, cs on each figure).
