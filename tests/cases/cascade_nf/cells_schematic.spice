* A hand-written excerpt in the form of the mixer core's xschem netlist: the loads RL1, RL2 and
* the caps CIFP, CIFN are the IF side.
.subckt mixer_core gp gn vb_gm dp dn sp sn tail lo_p lo_n if_p if_n ib_gm ib_quad en vdd vss
XMQ1a if_p gq_p sp vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XRL1 vdd if_p vss rppd w=4.72e-6 l=2e-6 m=1 b=0
XRL2 vdd if_n vss rppd w=4.72e-6 l=2e-6 m=1 b=0
XCIFP if_p vss cap_cmim w=16e-6 l=16e-6 m=1
XCIFN if_n vss cap_cmim w=16e-6 l=16e-6 m=1
XRLO1 vbg gq_p vss rppd w=0.5e-6 l=5.6e-6 m=1 b=0
.ends
