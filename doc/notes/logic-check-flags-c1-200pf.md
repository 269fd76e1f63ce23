# Logic: check flags at the top of the window with C1 of 200 pF

## 1 Observation

With Params.nominal() at C1 of 200.2 pF and the pump scales (1.0, 0.8125, 1.25, 1.0625), the logic bench fails case target_4tenths_step in 4 of its 16 starts (`python3 tb/logic.py --dir /work/runs/i21h/logic2`, and the same in /work/runs/i21h/logic).

```
case target_4tenths_step FAIL 4 of 16 missed: phase 0 (+40 MHz): locked, band 7, vtune 1.09; phase 4 (+40 MHz): locked, band 7, vtune 1.09
```

Every other case passes, and the two misses of logic_temperature_span stay as listed.

## 2 Runs

Each run is the case alone on the model, on a copy of the tree of commit b1f8b28 under /work/runs/i21h. The results are listed in the following table.

| Copy | RESTORE_CYCLES | CHECK_CYCLES | Model C1 | Result | Run folder |
|---|---|---|---|---|---|
| copy456 | 456 | 100 | 200.2 pF | 4 of 16 missed, the same starts | logic_r456_4tenths |
| copy_check150 | 456 | 150 | 200.2 pF | 4 of 16 missed, the same starts | logic_check150_4tenths |
| copy456 | 456 | 100 | 160.17 pF | pass | logic_c160_4tenths |

The restore count and the check's length therefore do not set the failure, and the model's C1 does.

## 3 Cause, as far as run

An extra print in copy_check150 (CHECK_CYCLES back at 100, phase 0 alone, /work/runs/i21h/logic_diag_4tenths) shows the band at 6 from 6.15 us after reset, at 7 from 8.76 us, back at 6 from 9.78 us and at 7 again from 15.31 us, the last two changes each at the end of a check in gear, and a third check from 19.92 us. The loop then locked at vtune 1.0932 V with vt_hi still set. The model's vt_hi trips at 1.113 V and releases at 1.091 V (1.102 V with 22 mV of hysteresis), so this lock point lies inside the hysteresis, and a pull-in that passes 1.113 V leaves the flag set in lock. The larger C1 changes the pull-in in gear, and the lock point of band 7 is unchanged. Why the pull-in now passes the trip was not traced further.

## 4 Fix

None yet. The case's check was left as it is, and the row logic_bench is listed in signoff/pending.
