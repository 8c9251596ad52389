# frontend: the supply's value was not in the saved vectors

**What failed.** The first frontend run at tt ended with `Error: RHS "v(vdd)" invalid` and
gave no figure, in the nominal run and in all eight mismatch samples.

**Cause.** The deck's `save` line, which keeps the raw file small, listed the RF source, the IF
nodes, the supply current and T2's secondary currents, but not the supply node, whose voltage
the deck prints as `vdd_v` for the power figure.

**Fix.** `v(vdd)` added to the `save` line of benches/frontend.sp. The next run at tt printed
every figure (run: `signoff sim signoff/kahsep.toml frontend --corner tt --samples 0`).
