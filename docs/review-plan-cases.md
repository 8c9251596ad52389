# Kahsep: cases from the second review of the plan

Cases found by reading the plan and the specification, each checked here by the shortest run
that shows it. Only cases that held for the plan are entered. The review's findings and what
answers each are in [review.md](review.md).

## 1. Centre-tapped transformers modelled better than the specification allows

*Case.* The plan gave Q = 10 and k = 0.7 without saying whether they hold for half windings or
whole ones. The natural model (each half with R = w*L/10, every pair of inductors at k = 0.7)
makes a whole centre-tapped winding L = 2*Lh*(1 + 0.7) with R = 2*w*Lh/10: Q = 17, and a
whole-winding coupling of 0.82 for two centre-tapped windings. Conversion gain and noise figure
could then pass on transformers better than the specification's.

*Held for the plan:* yes; the coil models did not exist yet, and nothing stated the convention.

*Resolution (fixed).* `spice/coils.spice` defines Q = 10 and k = 0.7 end to end, for whole
windings: a winding's series resistance is w0*L/10 with L its whole inductance (the mutual
inductance of its halves included); the halves of a centre-tapped winding couple with
KH = 0.5 (stated in the file: the specification is silent on it); every primary half couples
to every secondary half with k = 0.7*(1 + KH)/2 = 0.525, which gives 0.7 between whole windings.

*Check.* The `coils` bench (`benches/coils.sp`) measures, at 3.5 GHz, Q = Im(Z)/Re(Z) of
every whole winding of `coil`, `xfmr` and `xfmr_ct` (both sides) and k from the
open-circuit and short-circuit inductance of each transformer, from both sides. Run
`signoff sim signoff/kahsep.toml coils --corner tt`: Q = 10.000 for all five windings and
k = 0.6965 for all four (the 0.35% under 0.7 is the shorted winding's own resistance in the
short-circuit reading). The project's own rows `coil_q`, `coil_q_top`, `xfmr_k` and
`xfmr_k_top` hold them at 9.9 to 10.1 and 0.69 to 0.71 in every sign-off run. Run again on
2026-12-24 on commit be02134 (`signoff sim signoff/kahsep.toml coils --corner tt -j 1`): least
Q 9.999998, highest 10, coupling 0.696526.
