# model: the pump reference fault moves the bandwidth but flips no row yet

## 1 Observation

tests/faults/pump_reference_scaling.patch feeds the pump reference from the beta multiplier instead of the vdd/R amplifier. Run through the model bench on a patched copy, it moved the loop figures as listed in the following table (schematic, icp code 01).

| Figure | ss clean | ss fault | ff clean | ff fault |
|---|---|---|---|---|
| Pump current (µA) | 119.2 | 164.6 | 187.8 | 145.5 |
| bandwidth_mhz | 1.95 | 2.83 | 1.37 | 1.10 |
| peaking_db | 0.80 | 0.65 | 1.56 | 1.87 |

At tt the faulty reference gives the same 200 µA (code 00) as the clean one, so no figure moves there.

## 2 Cause

The beta multiplier's current rises at ss and falls at ff, while R1 does the opposite, so Icp times R1 is 4.99 V at ss and 3.09 V at ff instead of 3.61 and 3.99 V. The largest move is at ff, but there the clean design already misses both rows (model-bandwidth-window-ff.md). At ss the bandwidth rises by 45 % and stays inside 1.5 to 4 MHz.

## 3 Fix

Open. The fault turns a passing row into a failing one only once the ff bandwidth and peaking are met, since its ff figures are 20 % further outside the same limits.

## 4 Runs

`python3 benches/model.py --corner ff --dir build/runs/fault/ff` on a copy with the patch applied (`patch -p1`), and the same at ss, against build/runs/model/ff and build/runs/model/ss.
