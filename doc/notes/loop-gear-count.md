# Gear count from each realignment

## 1 Observation

Gear (Icp x 4, R1 halved) first ran until lock would assert, 64 quiet reference cycles after release. At ff the lock error of the whole transistor loop was then 6.39 ps against the 5 ps row (`python3 benches/loop.py --corner ff`, schematic, in CI), because the filter's slow tail restarted at a quarter of the pump current when gear dropped (loop-slow-tail.md). A realignment residual of ±300 ps never raises wide, so lock asserts while the tail is still large.

## 2 Cause

The slow closed-loop pole sits near the filter zero (R1 C1 = 0.76 us, 0.38 us in gear). Whatever part of the start error is left on C1 when gear drops decays again at the nominal rate, and the phase error needed to move that charge is four times larger without gear.

## 3 Fix

Gear now runs for a fixed count of reference cycles from each realignment (GEAR_CYCLES in benches/loop.py and in the controller). The count is the smallest multiple of ten cycles for which the linear loop (whirl.loop.gear_cycles) leaves under 2 ps of offset at any time after the gear change, which is 0.4 of the lock row. It is found for every combination of the following starts:

- start offsets of -500 ps and +300 ps (realignment residual and the 200 ps reference step, worst measured at ff and ss);
- a vtune error of ±25 mV held on both filter capacitors (one 14.3 mV tap and the comparator's offset of whirl_vtdac);
- Kvco of 93 and 100 MHz/V at icp code 01 (150 uA), R1 = 19 k, C1 = 40 pF and C2 = 1.33 pF.

The largest offset left after the gear change is listed in the following table for the worst start (-500 ps with -25 mV at 100 MHz/V).

| Gear cycles | 64 | 100 | 120 | 140 | 160 | 200 |
|---|---|---|---|---|---|---|
| Offset left after gear (ps) | 31.6 | 10.7 | 5.8 | 3.2 | 1.75 | 0.52 |

The count is 160 cycles (1.6 us). tests/test_loop.py checks that whirl.loop.gear_cycles returns it for these starts.

## 4 Redesigned filter

The filter of model-vtune-load.md (section 5) has R1 = 9.5 k, C1 = 90 pF and C2 = 0.3 pF beside the varactors' load (about 1.1 k and 5 pF), with twice the pump current (300 uA at icp code 01). Its zero sits lower (R1 C1 = 0.86 us), so the slow tail is longer. With the same starts, Kvco values and 2 ps criterion as section 3, and the load in the linear loop, whirl.loop.gear_cycles gives 180 cycles. The largest offset left after the gear change is listed in the following table for the worst start (-500 ps with -25 mV at 100 MHz/V).

| Gear cycles | 100 | 140 | 160 | 180 | 200 |
|---|---|---|---|---|---|
| Offset left after gear (ps) | 14.4 | 5.0 | 2.97 | 1.76 | 1.04 |

On branch filter GEAR_CYCLES is 180 in whirl_ctrl (and the band search's closed-loop check, which runs for the same count) and in benches/loop.py, and tests/test_loop.py checks the count for the new loop. Main keeps 160 cycles with the filter of section 3 (model-vtune-load.md, section 5.4).

## 5 Four-times pump

With the pump of four times the current (600 uA at icp code 01), R1 = 4.75 k, C1 = 160 pF, C2 of 3.3 pF with the shunt loads on vtune, the varactor branch (1021 Ω, 5.0 pF, with the oscillator on the branch's capacitor) and gear at three times the current into 0.348 of R1, whirl.loop.gear_cycles gives 100 cycles for the starts of section 3 and Kvco of 85 and 105 MHz/V. The largest offset left after the gear change is listed in the following table for the worst start.

| Gear cycles | 80 | 100 | 120 | 140 | 160 |
|---|---|---|---|---|---|
| Offset left after gear (ps) | 7.99 | 1.63 | 1.12 | 0.44 | 0.09 |

## 6 Code 01 of 13 units and C1 of 200 pF

With code 01 at 650 uA and C1 of 200 pF (note "Loop: peaking at fast transistors and 125 °C"), and everything else as in section 5, whirl.loop.gear_cycles gives 130 cycles. The largest offset left after the gear change is listed in the following table for the worst start (/work/runs/i21p/gear_count_check.txt).

| Gear cycles | 80 | 100 | 120 | 130 | 140 | 160 |
|---|---|---|---|---|---|---|
| Offset left after gear (ps) | 20.04 | 7.24 | 2.98 | 1.94 | 1.27 | 0.54 |

GEAR_CYCLES is 130 in whirl_ctrl and in benches/loop.py; tests/test_loop.py checks the count for this loop, and tests/test_loop_bench.py that the loop bench's count is whirl_ctrl's.

The band search's vtune check had run in gear for GEAR_CYCLES as well. With 130 cycles for it, the logic bench's case target_4tenths_step no longer locked inside its 25 us bound in 4 of 16 starts (no lock, band 7, /work/runs/i21/logic_full), since that case's calibration runs three checks and two restores of 556 cycles (68 + 800 + 3 x 130 + 2 x 556 + 64 cycles before the pull-in). The check therefore keeps 100 cycles as whirl_ctrl's own CHECK_CYCLES, and the case locks again (/work/runs/i21/logic_full2).
