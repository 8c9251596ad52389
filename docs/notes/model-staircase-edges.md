# Model: the LNA block's staircase stopped on its step edges

**Seen.** The first run of the model bench at tt (2026-12-24, extracted mixer core) voided on
the LNA block (benches/model_lna.sp): ngspice stopped the staircase's transient at 34 ns, the
start of the -17 dBm step, with "Timestep too small ... trouble with node ven#branch", and
ended with "no simulations run". The earlier steps (-33 to -21 dBm) had run.

**Cause.** The RF amplitude is a PWL source that a behavioural source multiplies by the
3.5 GHz sine; each step rose in 10 ps, so every step put two breakpoints 10 ps apart, with
the largest amplitude jump at the last one. With the -17 dBm step moved to -19 dBm it still
stopped at 34 ns (scratch copies of the run's deck); with the same levels and 20 ps edges it
ran to the end. So it is the pair of close breakpoints at the large step, not the level.

**Fix.** Both block decks' steps rise in 20 ps (model_lna.sp and model_mixer.sp, `.param
e`); the steps still change where the carrier crosses zero, and the measurement windows lie at
the end of each step, far from the edges. The model bench then ran at tt, slow and fast
(cg_error_db 0.104, 0.025 and 0.124 dB; `signoff sim signoff/kahsep.toml model --corner C
--samples 0`, 2026-12-24).
