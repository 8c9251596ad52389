# CI: the first run with the model bench failed

**Seen.** The clean-clone CI run of e865a9a (2026-12-24, 74 min 12 s, exit 2) failed on three
counts. The frontend runs at fast and at mismatch sample 1 passed their 20-minute time-out; one
box point (frontend, tt, -40 C, 1.3 V) still fell back to the transient operating point with
itl2=400; and, in the run before it, tests/records.test found none of its .ac inputs in the
clone, because the project's .gitignore leaves out every *.raw file.

**Cause.** The model bench runs three whole-circuit transients of its own beside the sign-off's
other runs; under that load the frontend's transient at fast took 22 minutes (1360 to 1552 s in
the model bench's own copy), against 20 allowed. The box point needed more than 400 Newton
iterations in one gmin step (docs/notes/sim-op-extracted-core.md). The test inputs were written
as lna_ac.raw and mix_ac.raw.

**Fix.** The frontend bench's time-out is 45 minutes and the model bench's 60 (it took 31 at
fast); itl2=1000, with which that point's dynamic gmin stepping completes; the test inputs are
committed as NAME.raw.txt and named NAME.raw in the test's own copy. The clean-clone CI run of
d956b00 then passed (64 min 27 s, exit 0), with no run falling back.
