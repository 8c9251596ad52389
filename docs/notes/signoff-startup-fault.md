# startup: the planted open injector was not caught

**What failed.** The first whole sign-off run failed its fault check: with the start-up
injector's drain left open (tests/faults/open_injector.patch), "no item of spec:startup went
from pass to fail". The patched copy's start-up bench gave no figure at tt and slow (the
reference stayed at 1.8 nA) and 34 us at fast, where leakage starts the core late.

**Cause.** The post gave no figure for a dead reference, as design review R5 first put it, and
signoff's fault check counts a run that gives no figure as a crash, not as a catch: a fault must
turn a passing figure into a failing one.

**Fix.** The start-up bench now prints settle_us, the final currents and the run's length, and
meas/post.tcl gives startup_us = settle_us only for a reference that has started (final current
within +-10% of its corner's design value, injector under 1 uA); otherwise startup_us is the
run's length, 60 us, a lower bound that fails the 20 us row. A dead reference still never reads
as started. The next whole run passed the fault check; tests/post.test holds the dead,
still-injecting and good cases.
