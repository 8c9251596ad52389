# Bench: the power-down operating point at slow

**Seen.** The power_down bench (whole circuit, en low) at slow (ss, 0.9 V, -40 C, wcs passives)
found its operating point only by ngspice's transient fallback: the direct Newton step, dynamic
and true gmin stepping and source stepping all failed, in the clean-clone CI run of 1339bc4 and
again with itl2=400 in the project's spice options (96 s for the `signoff sim` at slow). The
bench had no post, so nothing read the log. tt (direct Newton step) and fast (dynamic gmin
stepping) converged.

**Cause.** Scratch ngspice runs on copies of the slow deck (operating point alone, `set ngdebug`
for ngspice's stepping trace, 15 runs):

- With en low every bias line is off, and at -40 C on ss the off devices conduct far less than
  the 1 pS a node of rshunt (1 Tohm). Nodes left without an en switch are then held by rshunt
  alone: the mixer core's gm-sink gate line ib_gm-R1-gl-RGF-gsh and its quad-tail line
  ib_quad-R1Q-gt-RNF-gnb, the reference's tb and tbs, the LNA's nm, nm2, xr2. Their levels
  follow rshunt: ib_gm 2.3, 19.0 and 30.1 mV, tbs 1.8, 17.0 and 32.7 mV with rshunt at 1e10,
  1e11 and 2e11 ohm (converged operating points). At tt and fast their leakage exceeds rshunt's.
- Dynamic gmin stepping converges at every step down to gmin 1e-12 S (on top of rshunt). The
  last solve, with gmin gone and rshunt alone, failed within ngspice's 100 Newton iterations
  (itl1), and within 400; a repeat of the 1e-12 S step itself, from its own converged point,
  failed within 400 once. Newton crawls there: the matrix is nearly singular on those lines.
  KLU in place of Sparse called it singular (first step: "check node xdut.xmix.xcore.gsh"; last
  solve: at the refactor). Source stepping stalled at 0.6 to 0.8% of the supplies (5 to 7 mV),
  where every node is held that weakly; the stall point moved with pivrel, KLU and noopiter, so
  it is numerical, not a fold of the circuit.
- The direct Newton step from every node at zero ends in NaN ("node rf_in is nan"): the
  internal nodes of the rppd RB, RGI and RGF run past the model's vmax (the warnings in the CI
  log), since gp-gn-vb_gm-vbg floats until the en inverters are up and gl-gsh floats with en low.
- Not the cause: rshunt 1e11 and 2e11 ohm converge, 4e11 and 1e12 do not; each half (reference
  with LNA, reference with mixer) converges alone, and the whole with the LNA-mixer link cut does
  not; noopiter alone, itl1=400, pivrel=0.5, KLU, and first guesses for the four en inverters'
  outputs (at vdd, the level the circuit sets with en low) all still fell back. A scratch copy of
  the extracted core with NMOS switches from gsh, gt and the tail to vss on enbm fell back too.

**Fix** (the deck only). `.option noopiter itl1=4000`: gmin stepping first, as in the frontend
bench, and 4000 iterations for the last solve. An iteration limit, not a tolerance: the point
meets reltol, abstol and vntol as before. Dynamic gmin stepping then completes in both operating
points of the deck (the operating point and the transient's own). The post (log checks only:
en low, no reference to judge) now voids a fallback, a failed stepping, an error or a time step
too small, and fails a run that printed no ioff_ua or ioff_op_ua, or a NaN.

**Checked** (`signoff sim signoff/kahsep.toml power_down --corner C --samples 0`, extracted
mixer core, schematic reference and LNA; clean logs, post passed, no rppd vmax warnings):

| corner | ioff_ua | ioff_op_ua | run | before (CI of 1339bc4) |
|---|---|---|---|---|
| tt | 0.046117 | 0.046117 | 18 s | 0.046117 |
| slow | 0.00058217 | 0.00058219 | 42 s | 0.00095739 (fallback) |
| fast | 5.0592 | 5.0592 | 7 s | 5.0592 |

The slow figure moved: the fallback's state was not a DC state (nodes held by rshunt have time
constants of seconds, and the 2 us transient still drew their charging current). About 0.15 nA of
the 0.58 nA at slow is rshunt's own current (estimated from the rshunt runs above: the node
voltages sum to about 154 V); the off current at slow is leakage of the order of 0.4 nA.

**Still open.** Not run: a whole sign-off. The bias lines without an en switch (gl-gsh, gt-gnb
in the mixer core; tb, tbs in the reference) are defined only by leakage with en low; a switch
to vss on each would define them, but in the scratch copy it did not make the operating point
converge at itl1 100.
