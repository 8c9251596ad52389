* Test bench: the mixer level biased by the reference.
.include spice/coils.spice
.include spice/mixer.spice
Xref vdd ib vdd 0 ref_cgm
Xmix gp gn lo_p lo_n if_p if_n ib vdd 0 mixer
.end
