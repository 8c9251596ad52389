* The cells of bench refalone
* ref_cgm
.subckt ref_cgm en ib vdd vss
XM1 ib ib vss vss sg13_lv_nmos w=4u l=0.13u
.ends ref_cgm
