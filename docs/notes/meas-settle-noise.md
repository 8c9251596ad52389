# compression: a settled pre-roll read as "not settling"

**What failed.** The synthetic compression case of the tcltest suite gave no figure: the
pre-roll's gains in its last three windows were 17.992091, 17.992097 and 17.992027 dB, and the
extrapolation's ratio of the two differences was -11.9, which the settle rule reads as a figure
that does not converge.

**Cause.** Differences of a few 1e-5 dB are the noise of the integration and of the DFT over
an uneven time grid; their ratio means nothing. The rule rest = d2*r/(1 - r) of the bench
conventions assumes the differences are a geometric series, which noise is not.

**Fix.** `::kahsep::fig::settle` returns the larger of the two differences when both are under
1e-3 dB (fifty times under the 0.05 dB bar), and applies the extrapolation otherwise. A test
with such noise (`settle-noise`) and one with a steady drift that must still fail
(`settle-drift`) are in tests/figures.test.
