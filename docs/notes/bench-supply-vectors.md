# supply: the stage currents were lost between operating points

**What failed.** The first runs of the supply bench at tt gave no figure: ngspice reported
`RHS "k + 1" invalid`, then, with the values kept as `const.NAME`, `vector i1a is not available`.

**Cause.** Each `op` in a control block makes a new plot, and a vector made with `let` belongs to
the plot that was current then; after the next `op` it is out of reach. Neither a loop counter
nor a `const.` prefix carried the values across.

**Fix.** benches/supply.sp keeps each current in a control variable (`set NAME_v = $&NAME`)
right after its operating point and makes the vectors again at the end; the larger of two moves
is (a + b + |a - b|)/2, since the control language has no two-argument max. The next run at tt
printed every figure (`signoff sim signoff/kahsep.toml supply --corner tt --samples 0`).
