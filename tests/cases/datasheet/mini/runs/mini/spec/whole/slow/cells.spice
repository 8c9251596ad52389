* The cells of bench whole
* mixer_core, extracted by Magic
.subckt mixer_core gp gn lo_p lo_n if_p if_n ib vdd vss
X0 if_p lo_p gp vss sg13_lv_nmos w=10u l=0.13u
C0 if_p vss 1.2f
.ends mixer_core
* ref_cgm
.subckt ref_cgm en ib vdd vss
XM1 ib ib vss vss sg13_lv_nmos w=4u l=0.13u
.ends ref_cgm
