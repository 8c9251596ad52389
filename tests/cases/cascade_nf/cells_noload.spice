* A mixer core whose IF side holds capacitors only: no IF load resistor, which the bench's
* post must refuse (its loads would be missed from the IF side).
.subckt mixer_core gp gn vb_gm dp dn sp sn tail lo_p lo_n if_p if_n ib_gm ib_quad en vdd vss
XMQ1a if_p gq_p sp vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XCIFP if_p vss cap_cmim w=16e-6 l=16e-6 m=1
XRL1 vdd if_x vss rppd w=4.72e-6 l=2e-6 m=1 b=0
.ends
