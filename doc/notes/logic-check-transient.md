# logic: 32-cycle vtune check read during the pull-in

## 1 Observation

target_4tenths_step missed 4 of its 16 starts, all with 40 MHz steps and the target 0.4 step above band 7. The search ended on band 7, whose lock point is 1.09 V and inside the window, but the check stepped to band 6. The loop then locked on band 6 at 0.597 V, where vt_lo stays asserted within its hysteresis, and STATUS reported vtune out of window.

Raising the check to 96 cycles made the case pass, but the whole bench then never ended. ref_loss_realign_recheck used the same plant and relied on the check stepping the band, so it waited for a second realignment that no longer came. The wait had no bound, and the case ran for 13 ms of simulated time before it was stopped.

## 2 Cause

The check read the flags 32 reference cycles after the realignment. C1 had then reached only 0.96 V of its final 1.09 V, and the pump's proportional term held vtune at 1.20 V, so vt_hi was asserted for the whole second half of the check and passed the 4-sample filter. The slow pole of the loop in gear has a time constant of 32 to 34 reference cycles (whirl.loop with icp code 01 and a gain of 66 to 93 MHz/V), so the check judged the loop after one time constant. With the check removed (tests/faults/bandcal_skip_vtune_check.patch) the same four starts locked on band 7 inside the window.

## 3 Fix

The check now waits the gear count before it reads the flags. whirl_ctrl passes GEAR_CYCLES to whirl_bandcal as CHECK_CYCLES, so the window is judged at the end of gear. At the count of that time, 160 cycles, C1 lay within 1 % of its pull-in, each check took 1.28 us longer, and the cold start to lock grew from 9.8 to 10.9 us. GEAR_CYCLES is 100 since the pump of four times the current (note "Gear count from each realignment", section 5), where the slow pole in gear has a time constant of about 25 cycles and C1 lies within about 2 % of its pull-in at the reading.

Every wait of the logic bench is now bounded by a count of reference cycles, and a case whose wait runs out fails with the reason. The counts that depend on the check (the length of a calibration, the gap between two checks and the quiet count before lock) are read from the controller's parameters. ref_loss_realign_recheck now uses a target half a step above band 7 with 40 MHz steps. The lock point of band 7 (1.15 V) then lies above the window, so the check steps to band 6 (0.64 V) and the reference is removed on the second check's sync.

## 4 Run

`python3 tb/logic.py --case target_4tenths_step` before and after the change, and `python3 tb/logic.py` in build/runs/logic, with 0 failures in 35 cases. All runs use whirl.model with Params.nominal() and the band table of tb/plant.py, with no corner. With the recheck case set back to the target 0.4 step above band 7, the case fails with "no rising edge of div_sync within 240 reference cycles" instead of running on.
