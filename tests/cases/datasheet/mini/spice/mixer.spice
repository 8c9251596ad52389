* Test mixer level: the core and a coil.
.subckt mixer gp gn lo_p lo_n if_p if_n ib vdd vss
Xcore gp gn lo_p lo_n if_p if_n ib vdd vss mixer_core
XL if_p vdd coil l=2n
.ends mixer
