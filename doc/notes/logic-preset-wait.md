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

START waits START_CYCLES, the longer of AMPLITUDE_CYCLES (64) and PRESET_CYCLES, before the search starts. The wait counts clk_div, which at band 8 runs within about 5 % of the reference, and PRESET_CYCLES is 1.25 times the slowest measured preset from 0 V at that rate. The sequencer's timer is exactly wide enough for START_CYCLES, and the other states compare against it at that width.

The wait was first 768 cycles (10-bit timer), from 5.79 us for the middle tap at ss, -40 C and 1.71 V with the previous preset switch. The low-Vt preset switch of whirl_cp (note "vtdac: preset from 0 V into the redesigned filter", section 7) brings the slowest preset, of any of taps 0, 32 and 63, to 0.343 us. 1.25 times that at 105 MHz is 45 cycles, so PRESET_CYCLES became 48 with C1 of 160 pF, the amplitude set the wait again, and the timer became 7 bits wide. The preset times are listed in the following table (hold bench, schematic, class-A follower, worst of taps 0, 32 and 63 and tap 32 alone, in us).

| Point | Previous switch, worst tap | Tap 32 | Present switch, worst tap | Tap 32 | Run folders |
|---|---|---|---|---|---|
| tt | 3.24 (tap 63) | 2.88 | 0.223 (tap 63) | 0.022 | /work/runs/preset/hold2_tt, /work/runs/switch/hold_tt |
| ss | 4.53 (tap 63) | 4.19 | 0.343 (tap 63) | 0.033 | /work/runs/preset/hold2_ss, /work/runs/switch/hold_ss |
| ff | 2.31 (tap 63) | 1.83 | 0.113 (tap 63) | 0.015 | /work/runs/preset/hold_ff, /work/runs/switch/hold_ff |
| ss, -40 C, 1.71 V | 5.79 (tap 32) | 5.79 | 0.343 (tap 32) | 0.343 | /work/runs/preset/hold2_ss_m40_1v71, /work/runs/switch/hold_ss_m40_1v71 |

With C1 of 200 pF every preset is slower, and the worst is 0.510 us at ss, tap 63. The times are listed in the following table (hold bench, schematic, present switch, in us).

| Point | Worst tap | Tap 32 | Run folder |
|---|---|---|---|
| tt | 0.309 (tap 63) | 0.022 | /work/runs/i21h/signoff_hold_tt_build (signoff sim, --samples 0) |
| ss | 0.510 (tap 63) | 0.035 | /work/runs/i21h/signoff_hold_ss_build (signoff sim, --samples 0) |
| ff | 0.170 (tap 63) | 0.015 | /work/runs/i21h/signoff_hold_ff_build (signoff sim, --samples 0) |
| ss, -40 C, 1.71 V | 0.465 (tap 63) | 0.393 | /work/runs/i21h/hold_ss_m40_1v71 |

1.25 times 0.510 us at 105 MHz is 67 cycles, so PRESET_CYCLES is now 68 and sets the wait, 4 cycles past the amplitude wait. The timer stays 7 bits wide. The case cold_start_preset now presets the model in the 0.393 us of the middle tap at ss, -40 C and 1.71 V.

The case cold_start_preset presets through the resistance that gives the model the slowest preset of the middle tap (then 0.343 us, 44 ohm on the nominal parameters of that commit). With the 768-cycle wait it printed `first band count 7.86 us after reset, vtune -1.04 mV from the tap` (`python3 tb/logic.py --dir /work/runs/preset/logic_nominal`), and with 48 cycles it printed `first band count 0.72 us after reset, vtune -2.69 mV from the tap`. The whole logic bench passes with no failures and no unknown outputs (`python3 tb/logic.py --dir /work/runs/switch/logic`, 205 s of user CPU). The undisturbed cold start (case cold_start, whose model starts at the tap) locks 10.33 us after reset and is within 5 ps from 9.60 us, against 17.45 and 16.72 us with the 768-cycle wait. The planted fault tests/faults/bandcal_skip_vtune_check.patch, applied to a copy of the tree, is still caught (`python3 tb/logic.py --strict --case cal_fail_above_band0 --case cal_fail_below_band15` in /work/runs/switch/faultcopy prints `case cal_fail_above_band0 FAIL calibration did not fail`).

## 4 The vtune check's restore

After a band step the check closes the preset on the middle tap for RESTORE_CYCLES and then closes the loop in gear again. The first count, 64 cycles, was far short of the time the preset takes to bring vtune back from above the tap. With `python3 benches/hold.py --restore` the hold bench starts vtune and C1 at 0.4 V and at 1.3 V, the ends of the tap range, which bound a check whose band was one step off. From 0.4 V the follower sources the charge, and with the low-Vt switch vtune is within 5 mV in 0.02 to 0.05 us with either C1. From 1.3 V the class-A follower sinks only its 24 uA, so vtune and C1 slew down at about 0.15 V/us whatever the switch. The times from 1.3 V are listed in the following table, in us (schematic). The columns marked 200 pF are with the present C1, the others with 160 pF.

| Point | vtune within 5 mV, previous switch | Present switch | Present switch, 200 pF | C1 within 0.1 V, previous switch | Present switch | Present switch, 200 pF |
|---|---|---|---|---|---|---|
| tt | 3.18 | 2.28 | 2.77 | 2.20 | 2.15 | 2.67 |
| ss | 5.01 | 3.46 | 4.23 | 3.39 | 3.32 | 4.13 |
| ff | 1.83 | 1.45 | 1.75 | 1.39 | 1.38 | 1.69 |
| ss, -40 C, 1.71 V | 6.48 | 3.14 | 3.83 | 3.28 | 3.00 | 3.72 |

The previous switch's runs are /work/runs/preset/restore_POINT, the present switch's /work/runs/switch/restore_POINT, and those with 200 pF /work/runs/i21h/restore_tt, restore_ss, restore_ff and restore_ss_m40_1v71.

The restore only sets where the next check's pull-in starts, and the check reads the window after CHECK_CYCLES of gear. The model was run through a check from unrestored starts (vtune and C1 at 0.4 or 1.3 V, or either of them at the tap and the other at an end) at the lock band and the two bands either side, with the tt fit of /work/runs/main/model2 and the short-run fits of /work/runs/main/lin_ss and lin_ff (/work/runs/preset/restore_exp, exp2.py). Where vtune ends near the window, the reading moved from that of a fully restored start by at most 4.2 mV at tt and 2.8 mV at ff, and by up to 23 mV at ss from C1 at 1.3 V, where the loop in gear is slowest. About 5 % of C1's distance from the tap is therefore left at the reading at ss.

A count chosen as the preset's was tried while the search started 7.9 us after reset. With RESTORE_CYCLES of 864 (vtune settled) and of 448 (C1 within 0.1 V), a calibration that steps the band twice (case target_4tenths_step, where both neighbouring bands leave vtune just outside the window) no longer locked within the 25 us of the cold-start budget, and the bench failed 8 and 1 cases (/work/runs/preset/logic_after and logic_r448, first pump's nominal parameters). The search now starts 0.72 to 0.76 us after reset, which frees about 7 us. A copy of the tree with RESTORE_CYCLES of 456 (1.25 times the 3.46 us restore at ss with clk_div 5 % fast) passes the whole logic bench with no failures (`python3 tb/logic.py --dir /work/runs/switch/logic_r456` in /work/runs/switch/restorecopy, 231 s of user CPU). The model's preset carries no sink limit, so that run shows only that the timing fits. With C1 of 200 pF the slowest restore is 4.23 us (ss, table above), and RESTORE_CYCLES is now 556, 1.25 times that at 105 MHz. With it and the 68-cycle start, the logic bench on Params.nominal() (C1 of 200.2 pF) passes 44 of its 45 cases (`python3 tb/logic.py --dir /work/runs/i21h/logic2`, 6.1 core-minutes). The one failure, target_4tenths_step, fails in the same way with 456 cycles (/work/runs/i21h/logic_r456_4tenths) and passes with the model's C1 at 160 pF (/work/runs/i21h/logic_c160_4tenths), so it does not come from the restore (note "Logic: check flags at the top of the window with C1 of 200 pF"). The case cold_start_preset prints `first band count 0.76 us after reset, vtune -3.07 mV from the tap`, and cold_start locks 10.96 us after reset and is within 5 ps from 9.99 us.

## 5 Open points

The model bench's cold start starts from 0 V and presets through the resistance that reproduces the hold bench's preset of the middle tap at the corner, so cold_start_us includes the preset and the wait (note "Edge-by-edge loop model"). At tt it reads 9.45 us with the first count 0.73 us after reset and vtune 1.73 mV below the tap (/work/runs/switch/model_tt, model), against 16.61 us with the previous switch and the 768-cycle wait (/work/runs/preset/model_tt). The model bench was not run at ss or ff. The restore of 556 cycles is in the tree. A follower that sinks more than 24 uA, or a longer check, would also cut the restore's effect on the check's reading at ss, and neither was tried.
