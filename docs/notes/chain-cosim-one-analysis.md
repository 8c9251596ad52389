# Chain bench: the gain logic ran in the operating point and not in the transient

**What failed.** The first cut of benches/chain.sp ran `op` (to print the references' operating
points, as benches/frontend.sp does) and then `tran`. The transient's log read "This VVP
simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input
counts: 6/0", "output counts: 10/0": pga_ctrl took no part in the transient, and its outputs
stood still. ngspice does not stop there (warnings, no error), so the run went on without its
logic. Seen at tt in a 2 ns scratch run of the deck (`signoff sim` on a scratch configuration
with a stand-in for the PGA, 2026-12-24); the same with a small Icarus module in a plain
ngspice deck with two transients in one session.

**Cause.** d_cosim starts its Icarus simulation when an analysis sets up the circuit, and
Icarus's library runs one simulation a process: the operating point used it up.

**Fix.** The transient is the deck's only analysis. The references' figures (iref_ua, gmr,
ota_mv, istart_ua, and the PGA reference's pga_*) are read from the transient's first point,
t = 0, which is its operating point: the devices' ids, gm and vsb are saved as vectors
(`save @n...[ids]`) and indexed [0] after the run. The same 2 ns run then printed both
references' figures (gmr 1.93151 and 1.93147 at tt), the log held no co-simulator warning,
and a 564 ns scratch run of the logic and its buffers alone (the front end and the PGA replaced
by resistors) stepped the code at the PGA's pins through 0 to
7, each change 2.1 ns after its clock edge. The off run, which wanted a second analysis with en
low, is a second ngspice session of the same deck, which the main run's last command starts
(`shell ngspice -b -D chain_off -o off.log run.sp`): its own process, so its own Icarus run, with
en low and the RF and LO at rest from its operating point, the clock running and the logic loaded
as in the main run (docs/notes/chain-run-cost.md). The post (meas/chain.tcl) reads the code at
the PGA's pins from both runs and voids either whose log shows the co-simulator's warnings, so a
logic that does not act gives no figure.
