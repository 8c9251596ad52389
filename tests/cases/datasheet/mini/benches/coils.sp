* Test bench: the coil models alone.
.include spice/coils.spice
Xc c 0 coil l=1.5n
.end
