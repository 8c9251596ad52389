# frontend: the quad's tail current read 0 mA

**What failed.** The first frontend run at tt printed `i_quad_ma = 0.0000` while the
conversion gain (19.48 dB) and the power (15.06 mW) showed a working quad.

**Cause.** The measurement added the branch currents of the two halves of T2's secondary. In
`spice/coils.spice`, `xfmr_ct` runs LS1 from the end s1 to the tap and LS2 from the tap to the
end s2, so the DC current that each half carries into the tap appears with opposite signs: the
sum is zero whatever the tail current.

**Fix.** `meas/benches.tcl` takes the tail current as i(LS1) - i(LS2), each matched by name
(one vector each, or the run fails), and the synthetic case in tests/benches.test now gives the
halves +1 mA and -1 mA, as the model does, and expects 2.000 mA. The same frontend run then read
2.062 mA (post re-run on its tran.raw).
