* run at ff, 1.3 V, 105 C, res wcs, cap wcs, hbt wcs
.end
