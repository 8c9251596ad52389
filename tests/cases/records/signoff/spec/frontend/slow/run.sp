* run at ss, 0.9 V, -40 C, res wcs, cap wcs, hbt wcs
.end
