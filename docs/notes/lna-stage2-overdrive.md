# LNA: M2's overdrive at slow (a standing miss)

**What is unmet.** The architecture asks stage 2 for at least 0.2 V of overdrive at slow. M2 is
50 RF units at 2.5 mA, the density of every gm device (12.5 uA/um, review R8); there its Vgs -
Vth is 0.11 V at tt and 0.12 V at slow (lna_ac bench, vov2_v), whatever the stage around it: the
density is fixed and the device is in moderate inversion.

**What stands in.** The linear range of a degenerated stage is set by 2 Id / Gm2 = 2 Id (1/gm +
RS2), the overdrive of a square-law stage with the same current and transconductance. With RS2
at 17.5 ohm it is 0.25 V at tt and 0.21 V at slow (vov2_eff_v), with the reference's lower
current at slow (about 39 uA) included.

**Measured compression** (scratch transients of the LNA level loaded by a stand-in gm pair,
ideal bias sources at the reference's current of each corner: 50, 39 and 63 uA): input 1 dB
compression of the LNA above -21 dBm at tt and fast (0.7 and 0.6 dB down at -21 dBm) and -24.1
dBm at slow. Stage 1 stays linear (d1 within 0.2 dB at -21 dBm) and stage 2's current sets the
point: at slow and -24 dBm the signal current's peak (Gm2 times the 0.16 V at d1, about 2.9 mA)
exceeds M2's 1.9 mA, and the stage clips on one side. With the earlier 1.5 nH balun, RS2 at 40
ohm against 7 ohm gave -24.3 against -23.6 dBm at slow, no better, and cost 5 dB of gain, so
heavier degeneration was not taken.
