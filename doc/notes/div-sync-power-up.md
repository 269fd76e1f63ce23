# div: first sync swallowed after the operating point

## 1 Observation

The first chain runs never released rst2. pend stayed low although sync rose at 0.3 ns (and later at 1 ns).

## 2 Cause

The operating point left the reference sampler with go set, so both tank-phase samplers held the clear of the pend flip-flop active. A sync that rises before the first reference edge after power-up is therefore ignored, and the clear only lifts once a reference edge samples pend low. The same holds in the product for a sync within one reference period after a release, which the controller never issues.

## 3 Fix

The bench now gives one reference edge (0.2 ns) before the sync (1.2 ns), and the release follows at the reference edge at 2 ns. The circuit was left as it is, because the controller raises div_sync only after the reference has been seen.

## 4 Run

`Bench("tt", rundir).chain(2.4e9, "chain_2.40")` from benches/divider.py, corner tt.
