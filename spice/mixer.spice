* Kahsep mixer: the transformer-isolated double-balanced mixer (Kahsep architecture, "Blocks,
* files and ports"; the leaf cell mixer_core is an xschem schematic).
*
*   gp/gn -> gm pair (MG1, MG2; sink MGS at its common source) -> dp/dn -> T2 primary (tap vdd)
*   T2 secondary sp/sn (tap = tail: sink MT, bypass CT) -> quad (MQ1..MQ4, LO on its gates)
*   -> if_p/if_n across the rppd loads RL1, RL2
*
* Needs spice/coils.spice (xfmr_ct), included by the deck before this file, and the cell
* mixer_core. The coil is the lumped model of spice/coils.spice (Q 10 at 3.5 GHz, whole-winding
* k 0.7); the tuning capacitors (CP across dp-dn, CS across sp-sn, 0.3 pF cap_cmim each) and every
* resistor are the kit's, inside mixer_core.
*
* Why these values (tt, 1.2 V, 27 C):
* - T2 is a current transformer: the gm pair drives the primary as a current source (output
*   resistance about 3 kohm differential) and the quad's sources load the secondary with about
*   150 ohm differential (1/gm of the on switches). Primary 5 nH, secondary 2 nH: a 1.6:1
*   step-down that returns the coils' loss as current gain. With the quad held in one LO state,
*   7.6 mS from gp-gn to the differential quad drain current at 3.5 GHz, against gm/2 = 7.4 mS
*   for a lossless 1:1 transfer.
* - Tuned as one coupled network (review R4): CP and CS (0.3 pF each, with the device and wire
*   capacitance) give a single peak at 3.49 GHz from 2 to 6 GHz, -3 dB from 3.04 to 4.04 GHz
*   (loaded Q about 3.5); the cap_cmim corners (+-10%) move it to 3.34 / 3.66 GHz and cost
*   0.6 / 0.25 dB at 3.5 GHz. Two tanks tuned apart would split into two modes with a dip at
*   3.5 GHz.
* - The secondary centre tap is the quad tail (port tail of mixer_core): a virtual RF ground,
*   bypassed by CT, carrying the 2.0 mA DC of the tail sink MT.
* Dots at dp and sp; the sign of the IF is immaterial to the conversion gain.

.subckt mixer gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad vdd vss
Xcore gp gn vb_gm dp dn sp sn tail lo_p lo_n if_p if_n ib_gm ib_quad vdd vss mixer_core
* T2: primary dp-dn, centre tap vdd (the gm pair's drain feed); secondary sp-sn, centre tap tail
Xt2 dp dn vdd sp sn tail xfmr_ct lp=5n ls=2n
.ends mixer
