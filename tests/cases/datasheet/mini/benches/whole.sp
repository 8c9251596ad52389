* Test bench: the whole circuit.
.include spice/coils.spice
.include spice/mixer.spice
.include spice/kahsep.spice
Vdd vdd 0 1.2
XRif if_p if_n 0 rppd w=1u l=7.47u m=1 b=0
Xdut rf_in lo_p lo_n if_p if_n vdd vdd 0 kahsep
.control
* Xnot_an_instance inside a control block is not read
.endc
.end
