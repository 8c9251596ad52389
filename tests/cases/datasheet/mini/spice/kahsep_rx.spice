* Test top level of the receive chain.
.subckt kahsep_rx rf_in lo_p lo_n out_p out_n en vdd vss
Xfe rf_in lo_p lo_n if_p if_n en vdd vss kahsep
XRo out_p out_n vss rppd w=1u l=7.47u
.ends kahsep_rx
