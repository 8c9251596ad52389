* Test bench: the reference alone.
Vdd vdd 0 1.2
Xref vdd ib vdd 0 ref_cgm
XD ib ib 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.end
