* Kahsep power-down bench: the whole circuit's supply current with en low
*
* The whole front end (kahsep), RF and LO sources idle behind their bench impedances, IF loaded
* as in the frontend bench, vdd from {vdd} through the package model (1 nH, 0.3 ohm: the
* bench's), en held at 0 V from the start. Design review of the first cut, C6: en low must
* switch off every branch of the front end, not only the reference. The current is taken from
* a transient, not from the operating point alone (a failed operating point silently becomes a
* transient one): 2 us from the operating point, averaged over the last 1 us.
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
