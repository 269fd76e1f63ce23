# model: the pump reference fault moves the bandwidth out of its row at ff and ss

## 1 Observation

tests/faults/pump_reference_scaling.patch feeds the pump reference from the beta multiplier instead of the vdd/R amplifier. On the tree before the pump current step, run through the model bench on a patched copy, it moved the loop figures as listed in the following table (model fitted to the schematic, icp code 01 over the whole window).

| Figure | ss clean | ss fault | ff clean | ff fault |
|---|---|---|---|---|
| Pump current (µA) | 119.2 | 164.6 | 187.8 | 145.5 |
| bandwidth_mhz | 1.95 | 2.83 | 1.37 | 1.10 |
| peaking_db | 0.80 | 0.65 | 1.56 | 1.87 |

At tt the faulty reference gives the same 200 µA (code 00) as the clean one, so no figure moves there. With the ff rows already missed, the fault flipped no row.

With the pump current step (model-bandwidth-window-ff.md) the clean design meets both rows at every corner, and the same fault now fails rows at ff and ss, as listed in the following table (model fitted to the schematic, icp code 01 below the step and 00 above it).

| Figure | ff clean | ff fault | ss clean | ss fault |
|---|---|---|---|---|
| Pump current at code 01 (µA) | 187.9 | 149.8 | 119.4 | 175.1 |
| bandwidth_mhz | 1.74 | 1.40 (fails, high end) | 2.04 | 4.42 (fails, tap 33 at code 00) |
| peaking_db | 1.31 | 1.54 (fails, high end) | 0.78 | 0.77 |
| bandwidth at the high end (MHz) | 1.74 | 1.40 | 2.47 | 3.61 |
| bandwidth at the low end (MHz) | 2.96 | 2.33 | 2.04 | 3.03 |
| cold_start_us | 9.47 | 9.51 | 8.95 | 8.84 |
| relock_us | 3.70 | 3.71 | 2.04 | 1.34 |

## 2 Cause

The beta multiplier's current rises at ss and falls at ff, while R1 does the opposite, so Icp times R1 (code 00) is 5.29 V at ss and 3.18 V at ff instead of 3.61 and 3.99 V in the runs of this note (4.99 and 3.09 V in the earlier ones). At ff the loop gain at the top of the window drops by a fifth, so the bandwidth falls under 1.5 MHz and the peaking rises over 1.5 dB. At ss the raised code at the lower edge of the step's hysteresis, where Kvco is still 92 MHz/V, takes the bandwidth over 4 MHz.

## 3 Fix

None is needed in the design, since the fault is a planted slip. The fault's entry can now name model.bandwidth and model.peaking at ff, and model.bandwidth at ss, as rows that it fails.

## 4 Runs

`python3 benches/model.py --corner C --dir build/runs/icpgain/fault/C` on a copy of the tree with the patch applied (`patch -p1`), against build/runs/icpgain/model/C for ff and ss. The earlier figures came from build/runs/fault/C against build/runs/model/C. The fault was not run at tt with the step.
