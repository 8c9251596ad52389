# settle: settled runs read as "not settling"

## First: a synthetic pre-roll

**What failed.** The synthetic compression case of the tcltest suite gave no figure: the
pre-roll's gains in its last three windows were 17.992091, 17.992097 and 17.992027 dB, and the
extrapolation's ratio of the two differences was -11.9, which the settle rule reads as a figure
that does not converge.

**Cause.** Differences of a few 1e-5 dB are the noise of the integration and of the DFT over
an uneven time grid; their ratio means nothing. The rule rest = d2*r/(1 - r) of the bench
conventions assumes the differences are a geometric series, which noise is not.

**Fix then.** `::kahsep::fig::settle` returned the larger of the two differences when both were
under a fixed 1e-3 dB (fifty times under the 0.05 dB bar), and applied the extrapolation
otherwise.

## Then: the frontend at fast, -40 C, 0.9 V (Kahsep design review, "Review of the drawn core", D1)

**What failed.** In the clean-clone CI run of 1339bc4 (extracted core) the frontend at fast,
-40 C, 0.9 V read 19.93655, 19.93748 and 19.93624 dB in its last three windows: moves of +0.9
and -1.2 mdB. The second is over the 1 mdB floor, so the extrapolation ran, took r = -1.34 and
refused the run as not settling. The row cg_box_low had no figure at that point, and the goals
over it, cg_box_spread_db (the main figure's: conversion gain within 3 dB over the box) and
mixer_gain_spread_db (the mixer alone at fast, -40 C, 0.9 V: 4.0013, 4.0017, 4.0006 dB, +0.35
and -1.07 mdB), had no figure in CI. The review's runs off the corners found 4 of 29 box points
refused the same way, with scatter of 1 to 1.6 mdB.

**Cause.** The floor of 1 mdB was set from a synthetic case, not from the scatter of the
transistor-level runs: the whole circuit's transient, with its step control and reltol, moves a
settled gain by 1 to 1.6 mdB from window to window, in either direction. A scatter just over the
floor is read as a series whose ratio is about -1: not settling.

**Fix.** The floor is a tenth of the settle criterion, derived from it (`settle_floor_db`:
0.1 x ::kahsep::bench::settle_max_db, 0.05 dB, so 5 mdB), not a number of its own: moves under it
are the integration's noise, whatever their signs, and the figure has settled to within the
larger of them. Where one move is over the floor the extrapolation decides, so a drift is still
refused: 18.0, 18.0005, 18.04 dB (a small move, then a large one) has r = 79. The price: a
steady drift of less than 5 mdB a window reads as settled, with its last move as its rest.

**Tests** (tests/figures.test): `settle-floor` (the floor follows the criterion),
`settle-frontend-fast-cold` (the three windows above settle, 1.24 mdB), `settle-drift-starting`
(refused), `settle-growing-alternation` (+10 then -30 mdB, and -6 then +9 mdB, refused),
`settle-one-under` (one move under the floor, both ways round: 18.0, 18.04, 18.0405 reads
6.33 udB to go; 18.0, 18.0005, 18.04 is refused), `settle-noise` and `settle-drift` as before.
Each was run against a copy of meas/ with the floor's `&&` turned to `||` (settle-one-under,
settle-drift-starting and settle-still fail) and with the old 1 mdB floor
(settle-frontend-fast-cold fails). The frontend at fast, -40 C, 0.9 V was not rerun here; its
windows above settle to 1.24 mdB under the new floor.

**What it changes at tt.** The frontend at tt, 27 C, 1.2 V (`signoff sim signoff/kahsep.toml
frontend --corner tt --samples 0 --at temp=27 --at vdd=1.2 -j 1`, 2026-12-24, tree of commit
b2372a3, extracted core) reads 20.3367, 20.3440, 20.3489 and 20.3485 dB in its four windows:
moves of +4.9 and -0.4 mdB at the end, both under the floor, so settle_db is now 0.0049 dB (the
larger move) where the extrapolation gave 0.00003 dB; cg_db is the last window's, 20.3485 dB,
either way.
