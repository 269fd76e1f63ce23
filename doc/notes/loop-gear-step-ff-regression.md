# Loop gear-drop step at ff after the tail and core gate filters

## 1 Seen

The CI run of commit 16d40b0 (clean clone, empty HOME, /work/ci_g) ended with SIGNOFF FAIL on one row that is not on the pending list: loop_gear_step, the settling run's offset step at the gear change, read -3.97 ps at ff against ±3 ps. The CI run of f55a8da read -2.98 ps there, so the row had been met by 0.02 ps. Every other failing row was listed. The run took 41.2 minutes of wall time and 16059 s of user time (268 core-minutes).

## 2 Cause

Not traced. Between the two runs the tail source's gate filter moved to 1 MΩ into 11 pF with its bypasses, and the core gate's filter to 4 MΩ into 5 pF. The vco bench's Kvco at ff rose from 100.1 to 104.5 MHz/V, because its 60 ns run after a kick now holds a smaller gate lift on the slow mirror node (vco-tail-filter.md, section 4), and the settling run's behavioural oscillator is fitted to that bench. The pump and filter did not change, so the step most likely moved with the fitted gain and the lock vtune, from a figure that already sat at the edge of its row.

## 3 Fix

Not made. The row is left failing and not listed, since a row once met fails CI when missed. The next step is the settling run at ff on this tree with the oscillator fitted once from the old and once from the new vco bench, to separate the gain from the rest.
