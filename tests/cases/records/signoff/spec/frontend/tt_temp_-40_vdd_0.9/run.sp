* run at tt, 0.9 V, -40 C
.end
