* A hand-written excerpt in the form of the mixer core's extraction (Magic: devices renumbered,
* one a finger, wiring capacitance as C lines, signoff's float resistors as R lines), with the
* cells around it. The IF side: X37 and X39 (rppd loads), X83 and X214 (cap_cmim); not the
* switches (X5, X27: a terminal on sp or sn), not the wiring C, not a device of another cell.
.subckt mixer_core gp gn vb_gm dp dn sp sn tail lo_p lo_n if_p if_n ib_gm ib_quad en vdd vss
X5 sn gq_n if_p vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X27 sp gq_p if_p vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X37 vdd if_p vss rppd l=2u w=4.72u
X39 vdd
+ if_n vss rppd l=2u w=4.72u
X83 if_p vss cap_cmim l=16u w=16u
X214 if_n vss cap_cmim l=16u w=16u
X85 lo_n gq_n cap_cmim l=20u w=20u
X231 gq_p vbg vss rppd l=5.6u w=0.5u
Cw292 if_p vss 1.2e-15
Cw293 if_p if_n 0.4e-15
Rfloat0 net_100_75_9_635 0 1e15
.ends mixer_core

.subckt other a b vdd vss
X1 vdd if_p vss rppd l=2u w=4.72u
.ends other
