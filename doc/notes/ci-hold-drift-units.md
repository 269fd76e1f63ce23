# ci: hold drift judged as a unit error, and a stale lock row

## 1 Observation

The CI run at commit 07d1296 (`.ci/run` on a clean clone, 61 minutes on
eight cores) ended SIGNOFF FAIL with two items outside signoff/pending. The
hold row hold_drift read hold_drift_mv = 0.00225 at ff against at most 1 mV,
and the sign-off took a value that small for a figure printed in the wrong
unit. The pending row of the lock row had nothing failing under it, since
the settling run locked at every corner (0.47 / 0.74 / 0.05 ps). Every other
failing item was on the pending list, and both faults were caught.

## 2 Cause

The held vtune moves by 0.08 to 2.3 µV over the hold at every corner (hold
bench, codes 0 and 63), so the figure is right in mV. The lock row had been
listed while the whole loop missed it at ff.

## 3 Fix

The hold bench gives `as_printed = ["hold_drift_mv"]` in signoff/whirl.toml,
and the lock row was removed from signoff/pending. The whole CI was not run
again after the change in this session.
