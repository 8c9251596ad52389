* Kahsep coils and transformers: lumped models, kept outside the drawn core.
*
* The specification gives every coil and transformer a Q of 10 and a coupling of 0.7. Here
* both figures are end to end, for whole windings:
*   - a winding's series resistance is w0*L/10 at f0 = 3.5 GHz, L being the whole winding's
*     inductance (with the mutual inductance between its halves, where it has a centre tap);
*   - the coupling between whole primary and whole secondary is 0.7.
* A centre-tapped winding is two equal halves Lh with coupling KH = 0.5 between them (the
* specification is silent on it; 0.5 is this project's stated value for a symmetric planar
* winding), so its whole inductance is 2*Lh*(1 + KH). Each half carries half the whole
* winding's resistance. Every primary half couples to every secondary half with
* KX = K*(1 + KH)/2 (with K = 0.7 and KH = 0.5: 0.525), which gives the whole windings K.
* benches/coils.sp measures Q and k of the whole windings from open- and short-circuit
* inductance at 3.5 GHz.
*
* Resistances are ideal elements here on purpose: they are the coils' loss, part of the
* lumped coil model that the specification prescribes, not circuit resistors.

.param kahsep_f0 = 3.5e9
.param kahsep_w0 = {2*3.141592653589793*kahsep_f0}
.param kahsep_q = 10
.param kahsep_k = 0.7
.param kahsep_kh = 0.5

* coil: one inductor, a to b, L whole.
.subckt coil a b l=1n
L1 a m {l}
R1 m b {kahsep_w0*l/kahsep_q}
.ends coil

* xfmr: primary p1-p2, secondary s1-s2, dots at p1 and s1; lp and ls whole.
.subckt xfmr p1 p2 s1 s2 lp=1n ls=1n
LP p1 mp {lp}
RP mp p2 {kahsep_w0*lp/kahsep_q}
LS s1 ms {ls}
RS ms s2 {kahsep_w0*ls/kahsep_q}
K1 LP LS {kahsep_k}
.ends xfmr

* xfmr_ct: centre-tapped primary p1-pc-p2 and secondary s1-sc-s2, dots at p1 and s1.
* lp and ls are the whole windings' inductances (end to end). A winding used without its
* tap leaves the tap unconnected: it is only the node between the two halves.
.subckt xfmr_ct p1 p2 pc s1 s2 sc lp=1n ls=1n
.param lhp = {lp/(2*(1+kahsep_kh))}
.param lhs = {ls/(2*(1+kahsep_kh))}
.param kx = {kahsep_k*(1+kahsep_kh)/2}
LP1 p1 mp1 {lhp}
RP1 mp1 pc {kahsep_w0*lp/kahsep_q/2}
LP2 pc mp2 {lhp}
RP2 mp2 p2 {kahsep_w0*lp/kahsep_q/2}
LS1 s1 ms1 {lhs}
RS1 ms1 sc {kahsep_w0*ls/kahsep_q/2}
LS2 sc ms2 {lhs}
RS2 ms2 s2 {kahsep_w0*ls/kahsep_q/2}
KP LP1 LP2 {kahsep_kh}
KS LS1 LS2 {kahsep_kh}
K11 LP1 LS1 {kx}
K12 LP1 LS2 {kx}
K21 LP2 LS1 {kx}
K22 LP2 LS2 {kx}
.ends xfmr_ct
