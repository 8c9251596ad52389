* Test top level.
.subckt kahsep rf_in lo_p lo_n if_p if_n en vdd vss
Xref en ib vdd vss ref_cgm
Xmix rf_in vss lo_p lo_n if_p if_n ib vdd
+ vss mixer
XCw rf_in vss cparasitic C=15f
.ends kahsep
