# Logic: band search started before the preset settled

## 1 Observation

At a cold start vtune and C1 are discharged, and the preset of whirl_cp charges them to the middle tap (0.857 V) through the preset switch and R1. The band table is read at that tap, so the band search must count with vtune there. The sequencer left START 64 cycles after reset release (AMPLITUDE_CYCLES, the wait for the oscillator's amplitude), far inside the 1.8 to 5.8 us that the preset takes on the schematic (note "vtdac: preset from 0 V into the redesigned filter", section 5).

The logic bench's case cold_start_preset starts the model with vtune, C1 and the varactor node at 0 V and a preset resistance that gives the model the slowest measured preset of the middle tap (5.79 us at ss, -40 C, 1.71 V). It checks that vtune lies within 5 mV of the held tap when whirl_bandcal enters its first counting window. On the controller of commit 65bf273 it printed the following (`python3 tb/logic.py --dir /work/runs/preset/logic_before --case cold_start_preset`, model with the nominal parameters of that commit, the first pump's):

```
case cold_start_preset FAIL first band count 0.74 us after reset with vtune -216.0 mV from the tap
```

A count taken 216 mV low reads a band about 20 MHz slow, most of a band step, so the search could settle one code off and leave the correction to the vtune check.

## 2 Cause

START waited only for the amplitude. The architecture (section 3, Operation) lets the search wait until vtune has settled in place of a boosted follower, and no follower on whirl_vtdac's pins settles the preset within the 1 us that a boost was meant to give (note "vtdac: preset from 0 V into the redesigned filter", section 7).

## 3 Fix

START now waits START_CYCLES, the longer of AMPLITUDE_CYCLES (64) and PRESET_CYCLES (768), before the search starts. The slowest preset of the middle tap from 0 V that the hold bench measured is 5.79 us (ss, -40 C, 1.71 V). The wait counts clk_div, which at band 8 runs within about 5 % of the reference, so 768 cycles last at least 7.3 us, a quarter above the slowest preset. The sequencer's timer is now exactly wide enough for START_CYCLES (10 bits), and the other states compare against it at that width.

The preset times that set the count are listed in the following table (hold bench, schematic, class-A follower, worst of taps 0, 32 and 63 and tap 32 alone, in us).

| Point | Worst tap | Tap 32 | Run folder |
|---|---|---|---|
| tt | 3.24 (tap 63) | 2.88 | /work/runs/preset/hold2_tt |
| ss | 4.53 (tap 63) | 4.19 | /work/runs/preset/hold2_ss |
| ff | 2.31 (tap 63) | 1.83 | /work/runs/preset/hold_ff |
| ss, -40 C, 1.71 V | 5.79 (tap 32) | 5.79 | /work/runs/preset/hold2_ss_m40_1v71 |

After the fix, and with Params.nominal() moved to the four-times pump, the case prints `first band count 7.86 us after reset, vtune -1.04 mV from the tap`, and the whole logic bench passes with 38 cases and no unknown outputs (`python3 tb/logic.py --dir /work/runs/preset/logic_nominal`, 297 s of user CPU). The undisturbed cold start (case cold_start, whose model starts at the tap) locks 17.45 us after reset and is within 5 ps from 16.72 us, against 10.33 and 10.78 us before the fix on the first pump's nominal parameters. The planted fault tests/faults/bandcal_skip_vtune_check.patch, applied to a copy of the tree, is still caught (`python3 tb/logic.py --strict --case cal_fail_above_band0 --case cal_fail_below_band15` in /work/runs/preset/faultcopy prints `case cal_fail_above_band0 FAIL calibration did not fail`).

## 4 The vtune check's restore

After a band step the check closes the preset on the middle tap for RESTORE_CYCLES (64) and then closes the loop in gear again. That is far short of the time the preset takes to bring vtune back. With `python3 benches/hold.py --restore` the hold bench starts vtune and C1 at 0.4 V and at 1.3 V, the ends of the tap range, which bound a check whose band was one step off. From 1.3 V the class-A follower sinks only its 24 uA, so vtune first slews at about 0.15 V/us. The times are listed in the following table, in us for the worse start.

| Point | vtune within 5 mV of the tap | C1 within 0.1 V of the tap | Run folder |
|---|---|---|---|
| tt | 3.18 | 2.20 | /work/runs/preset/restore_tt |
| ss | 5.01 | 3.39 | /work/runs/preset/restore_ss |
| ff | 1.83 | 1.39 | /work/runs/preset/restore_ff |
| ss, -40 C, 1.71 V | 6.48 | 3.28 | /work/runs/preset/restore_ss_m40_1v71 |

The restore only sets where the next check's pull-in starts, and the check reads the window after CHECK_CYCLES of gear. The model was run through a check from unrestored starts (vtune and C1 at 0.4 or 1.3 V, or either of them at the tap and the other at an end) at the lock band and the two bands either side, with the tt fit of /work/runs/main/model2 and the short-run fits of /work/runs/main/lin_ss and lin_ff (/work/runs/preset/restore_exp, exp2.py). Where vtune ends near the window, the reading moved from that of a fully restored start by at most 4.2 mV at tt and 2.8 mV at ff, and by up to 23 mV at ss from C1 at 1.3 V, where the loop in gear is slowest. About 5 % of C1's distance from the tap is therefore left at the reading at ss.

A count chosen as the preset's was tried. With RESTORE_CYCLES of 864 (vtune settled) and of 448 (C1 within 0.1 V), a calibration that steps the band twice (case target_4tenths_step, where both neighbouring bands leave vtune just outside the window) no longer locked within the 25 us of the cold-start budget, and the bench failed 8 and 1 cases (/work/runs/preset/logic_after and logic_r448, first pump's nominal parameters). The count follows from the timing alone: the search starts 7.9 us after reset and ends near 16 us, and three checks of 1 us and two restores must fit in the 9 us left. RESTORE_CYCLES therefore stays at 64, and the check's reading at ss can be up to 23 mV off after a step from the far end of the tap range (pending, logic_check_restore).

## 5 Open points

The model bench's cold start now starts from 0 V and presets through the resistance that reproduces the hold bench's preset of the middle tap at the corner, so cold_start_us includes the preset and the wait (note "Edge-by-edge loop model"). At tt it reads 16.61 us with the first count 7.90 us after reset and vtune 0.02 mV from the tap, against 9.45 us before (/work/runs/preset/model_tt, model). The model bench was not run at ss or ff. A follower that sinks more than 24 uA, or a longer check, would cut the restore's effect on the check's reading at ss; neither was tried.
