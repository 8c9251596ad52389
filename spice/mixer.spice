* Kahsep mixer: the transformer-isolated double-balanced mixer (Kahsep architecture, "Blocks,
* files and ports"; the leaf cell mixer_core is an xschem schematic).
*
*   gp/gn -> gm pair (MG1, MG2; sink MGS at its common source) -> dp/dn -> T2 primary (tap vdd)
*   T2 secondary sp/sn (tap = tail: sink MT, bypass CT) -> quad (MQ1..MQ4, LO on its gates)
*   -> if_p/if_n across the rppd loads RL1, RL2
*
* Needs spice/coils.spice (xfmr_ct), included by the deck before this file, and the cell
* mixer_core. The coil is the lumped model of spice/coils.spice (Q 10 at 3.5 GHz, whole-winding
* k 0.7); the tuning capacitors (CP across dp-dn, CS across sp-sn) and every resistor are the
* kit's, inside mixer_core.
*
* Why these values (figures from the schematic: the mixer bench, benches/mixer.sp, in scratch
* copies at tt 1.2 V 27 C, slow and fast; Kahsep note "Mixer: T2's tuning against the cap
* corner"):
* - T2 is tuned as one coupled network (review R4): primary 9 nH, secondary 3 nH, with 0.18 pF
*   across the primary and 0.054 pF across the secondary; the rest of each node's capacitance is
*   the devices' and the wires'. One peak of the secondary's gain at 3.53 GHz from 2 to 6 GHz at
*   tt (the quad at its LO-off bias). Little cap_cmim in the tuning keeps the cap_cmim corner's
*   shift small: the gain at 3.5 GHz stays 0.21 dB (slow) and 0.28 dB (fast) under its own peak,
*   where the first cut's 5 nH : 2 nH with 0.3 pF on each side lost 0.29 and 0.47 dB
*   (review C3: at most 0.3 dB a tuned node).
* - The larger primary also raises the secondary's voltage for the same pair current (1.2 dB at
*   3.5 GHz), so the IF loads are smaller for the same gain (125 ohm instead of 155).
* - The secondary centre tap is the quad tail (port tail of mixer_core): a virtual RF ground,
*   bypassed by CT, carrying the 2.0 mA DC of the tail sink MT.
* Dots at dp and sp; the sign of the IF is immaterial to the conversion gain.

.subckt mixer gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad en vdd vss
Xcore gp gn vb_gm dp dn sp sn tail lo_p lo_n if_p if_n ib_gm ib_quad en vdd vss mixer_core
* T2: primary dp-dn, centre tap vdd (the gm pair's drain feed); secondary sp-sn, centre tap tail
Xt2 dp dn vdd sp sn tail xfmr_ct lp=9n ls=3n
.ends mixer
