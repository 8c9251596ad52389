# iip3: the two-tone bench of the stretch row

**What it is.** `benches/iip3.sp` drives the whole circuit (`kahsep`, with the frontend bench's
package model, LO drive, IF load and 50 ohm source, reltol 3e-4, 4 ps steps, noopiter) with two
tones of equal available power from one 50 ohm source; `meas/post.tcl iip3` reads the IF and
prints `iip3_dbm`. It probes nodes only (the source and the IF), nothing inside `mixer_core`, so
it runs unchanged when the extracted core replaces the schematic. All figures below are from the
schematic (the leaves as xschem netlists with estimated wire loads); the specification's row
asks for the extracted circuit, which is not built yet (signoff/pending, mixer_core_layout).

**Tones.** 3.5 and 3.6 GHz with the LO at 3.2 GHz: IF lines at 300 MHz (the product's IF) and
400 MHz, third-order products at 3.4 and 3.7 GHz, IF 200 and 500 MHz. Tones coherent on 10 ns
must sit on the 100 MHz grid, and 100 MHz apart is the closest they can be, which keeps all
four RF lines within 3.4 to 3.7 GHz, in the LNA's band. Both sides are measured: the lower (the
300 MHz line and the 200 MHz product) and the upper (400 and 500 MHz); `iip3_dbm` is the lower
of the two IIP3s. The lower product's bin also holds the fourth-order beat 2*(f2 - f1), which
the double-balanced quad moves to the LO's frequencies rather than passing it to the
differential IF; the upper side has no such neighbour. The gain's slope over the band (the
400 MHz line is 0.19 dB under the 300 MHz one at tt) moves each side by about a tenth of a dB,
in opposite directions.

**Levels.** A first run at tt (a scratch staircase, 40 ns at -58 dBm a tone and 20 ns steps of
3 dB to -28 dBm, 240 ns, 7 min 48 s) showed the range:

| dBm a tone | -58 | -55 | -52 | -49 | -46 | -43 | -40 | -37 | -34 | -31 | -28 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 200 MHz product, dBc | -80.3 | -85.2 | -71.4 | -65.5 | -61.5 | -58.6 | -51.6 | -44.8 | -38.2 | -31.7 | -25.1 |
| 500 MHz product, dBc | -73.0 | -81.7 | -72.3 | -66.9 | -63.6 | -53.4 | -48.2 | -43.1 | -37.1 | -30.8 | -24.3 |
| 300 MHz line's gain, dB | 19.81 | 19.81 | 19.81 | 19.80 | 19.79 | 19.77 | 19.73 | 19.65 | 19.48 | 19.13 | 18.41 |

Under about -46 dBm the products sink into the transient's own error, which stands at about
-72 dBc on lines that grow with the signal as the fundamental does, so that no nonlinearity
makes them (the 100 MHz, 600 and 700 MHz bins from -46 to -31 dBm; the frontend bench's IF
purity, 73 dB, is the same floor); over -34 dBm the gain
compresses by more than 0.3 dB. The bench's staircase is 40 ns at -42 dBm (the pre-roll, with
compression's settle check on the 300 MHz line's gain), then 20 ns steps at -40, -38, -36 and
-34 dBm, each measured on its last 10 ns: 120 ns, twice the frontend bench's run. The same run
read each step's lines 5 ns after the step as well as 10 ns after: the same to 0.003 dB on the
300 MHz line and 0.1 dB on the product.

**Fit.** Over the steps from -42 to -34 dBm a tone (all five): the least-squares slopes of the
fundamental's and the product's IF lines against the input, which must lie within 0.9 to 1.1
and 2.5 to 3.5, or the run gives no figure; then IIP3 as the intercept of the lines of slope 1
and 3 through the points, the mean over the steps of Pin + (P_fund - P_im3)/2. Where the fitted
slopes are not exactly 1 and 3, the fitted lines' own intersection moves with them (over -43 to
-34 dBm in the first run: -17.2 dBm against -14.35 for the lower side), so it is not the figure.

**Measured** (schematic; `signoff sim signoff/kahsep.toml iip3 --corner C --samples 0 --out
build/signoff/iip3-C`; each step's Pin + (P_fund - P_im3)/2, lower / upper side, dBm):

| step, dBm | tt | slow (ss, 0.9 V, -40 C) | fast (ff, 1.3 V, 105 C) |
|---|---|---|---|
| -42 | -14.12 / -16.49 | -17.79 / -18.65 | -12.93 / -13.06 |
| -40 | -14.19 / -15.98 | -17.34 / -18.03 | -12.43 / -13.78 |
| -38 | -14.51 / -15.65 | -17.41 / -17.81 | -13.02 / -13.58 |
| -36 | -14.72 / -15.55 | -17.39 / -17.69 | -13.16 / -13.55 |
| -34 | -14.90 / -15.57 | -17.39 / -17.65 | -13.20 / -13.60 |
| fundamental slopes | 0.966 / 0.963 | 0.942 / 0.937 | 0.978 / 0.977 |
| product slopes | 3.176 / 2.737 | 2.869 / 2.703 | 3.106 / 3.063 |
| iip3_lo_dbm / iip3_hi_dbm | -14.485 / -15.845 | -17.462 / -17.961 | -12.946 / -13.512 |
| **iip3_dbm** | **-15.845** | **-17.961** | **-13.512** |
| run time | 4 min 7 s | 4 min 1 s | 3 min 51 s |

Every corner meets the stretch row's -20 dBm on the schematic; the worst is slow, 2.0 dB over
it. The run times are with two of these runs at once and two other runs on the 8 cores (39 700
time points each). A scratch copy of the tt run with reltol 1e-4 gave -15.976 dBm (lower side
-14.539, slopes 0.966 / 0.962 and 3.050 / 2.796) in 4 min 55 s: the transient's tolerance moves
the figure by 0.13 dB.

**Where the products come from** (the first run, -40 dBm a tone): at the LNA's output gp-gn the
3.4 and 3.7 GHz products are -57.4 and -54.4 dBc, against -51.6 and -48.2 dBc at the IF, so the
LNA alone would give an IIP3 near -11 to -13 dBm and the mixer, behind 16.6 dB of LNA gain,
sets most of the front end's. The reference design's measured IIP3 is -24 dBm (its Table 1).

**Not run.** The box's other points (0.9 and 1.3 V, -40 and 105 C at each corner), the
mismatch samples, and the extracted mixer core.
