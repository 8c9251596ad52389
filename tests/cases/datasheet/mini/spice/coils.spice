* Test coils: a lumped coil, L with its series R.
.subckt coil a b l=1n
L1 a m {l}
R1 m b 2.2
.ends coil
