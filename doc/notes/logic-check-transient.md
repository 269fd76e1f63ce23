# logic: 32-cycle vtune check read during the pull-in

## 1 Observation

target_4tenths_step misses 4 of its 16 starts, all with 40 MHz steps and the target 0.4 step above band 7. The search ends on band 7, whose lock point is 1.09 V and inside the window, but the check steps to band 6. The loop then locks on band 6 at 0.597 V, where vt_lo stays asserted within its hysteresis and STATUS reports vtune out of window.

## 2 Cause

After 32 cycles in gear, C1 has only reached 0.96 V of its final 1.09 V, and the pump's proportional term holds vtune at 1.20 V. vt_hi is therefore asserted for the whole second half of the check and passes the 4-sample filter. With the model's gain above 0.85 V (66 MHz/V on band 7) and below it (93 MHz/V), the window of 0.6 to 1.1 V covers about 40 MHz, one step of 40 MHz. A target 0.4 step above a code then lies within a few millivolts of the window's edge for both neighbours, and the flag at 32 cycles decides between two marginal bands.

With the check removed (tests/faults/bandcal_skip_vtune_check.patch) the same four starts lock on band 7 inside the window, and the case misses only one start, in which the count chose band 8.

## 3 Status

Open. The plan fixes the check at 32 reference cycles, and the case stays in the bench as a listed miss. A confirmation of the flag after C1 has settled (several hundred nanoseconds more in gear), or a window that covers more than one step at the largest band step, would close it. Both change the plan and need its review.

## 4 Run

`python3 tb/logic.py --case target_4tenths_step`, whirl.model with Params.nominal() and the band table of tb/plant.py, no corner.
