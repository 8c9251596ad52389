* Kahsep power-down bench: the whole circuit's supply current with en low
*
* The whole front end (kahsep), RF and LO sources idle behind their bench impedances, IF loaded
* as in the frontend bench, vdd from {vdd} through the package model (1 nH, 0.3 ohm: the
* bench's), en held at 0 V from the start. Design review of the first cut, C6: en low must
* switch off every branch of the front end, not only the reference. The current is taken from
* a transient, not from the operating point alone: 2 us from the operating point, averaged over
* the last 1 us. The operating point must converge: the post (meas/post.tcl power_down) voids a
* run whose log shows ngspice's transient fallback, a failed stepping, an error or a time step
* too small (design review R6, C2); en low, no reference runs, so none is judged.
*
* Prints:
*   ioff_ua     the supply's current with en low, mean over 1 to 2 us, uA
*   ioff_op_ua  the same at the operating point, uA (they agree when the state is static)
.include spice/coils.spice
.include spice/lna.spice
.include spice/mixer.spice
.include spice/kahsep.spice

Rrf rf_in 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50
XRif if_p if_n 0 rppd w=1u l=7.47u m=1 b=0
XCifp if_p 0 cap_cmim w=11.5u l=11.5u m=1
XCifn if_n 0 cap_cmim w=11.5u l=11.5u m=1

* Supply: {vdd} through the package model, the bench's and not the IP's: 1 nH and 0.3 ohm of
* bond wire and lead (Kahsep architecture, Bench conventions; design review C5).
Vdd vsup 0 {vdd}
Lpkg vsup vpkg 1n
Rpkg vpkg vdd 0.3
Ven en 0 0
Xdut rf_in lo_p lo_n if_p if_n en vdd 0 kahsep

* Operating point (note "Bench: the power-down operating point at slow"). With en low at slow
* (ss, -40 C, 0.9 V) the off devices conduct far less than rshunt's 1 pS a node, so bias lines
* left without a switch (the mixer's ib_gm-gl-gsh and ib_quad-gt-gnb, the reference's tb and
* tbs) are held by rshunt alone, and Newton's matrix is nearly singular there. Gmin stepping
* reaches gmin 1e-12 S; the last solve, with gmin gone and rshunt alone, failed within 100
* Newton iterations (ngspice's itl1) and within 400, and converged within 4000; with 100 the run
* fell back to the transient operating point. itl1=4000: an iteration limit, not a tolerance;
* the point found meets reltol, abstol and vntol as before. noopiter: gmin stepping first, as
* in the frontend bench; the direct Newton step from every node at zero ends in NaN at slow
* (the internal nodes of RB, RGI and RGF run past the rppd's vmax: gp-gn-vb_gm-vbg floats until
* the en inverters are up, gl-gsh floats with en low) and would spend its 4000 iterations there.
.option noopiter itl1=4000

.control
op
let ioff_op_ua = -i(Vdd) * 1e6
echo "ioff_op_ua = $&ioff_op_ua"
save i(Vdd)
tran 10n 2u 0 10n
let idd = -i(Vdd)
meas tran idd_off avg idd from=1u to=2u
let ioff_ua = idd_off * 1e6
echo "ioff_ua = $&ioff_ua"
.endc
.end
