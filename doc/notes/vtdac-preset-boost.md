# vtdac: preset from 0 V into the redesigned filter

Main carries the follower of section 3, a two-stage amplifier whose class-A output sinks a fixed 24 uA (commit fc3d749, adopted in place of the class-AB version of commit 5f27a01, which loses its quiescent current and oscillates at ss, -40 C and 1.71 V), and the low-Vt preset switch of section 7 in whirl_cp, which brings the preset from 0 V within 0.35 us at every point. The follower's hold rows and presets with the previous switch are those of section 5.

## 1 Observation

The review of the third revision (finding T4) found that the hold's follower charged the redesigned filter (R1 about 4.75 k, C1 about 160 pF, C2 1.33 pF) from 0 V in 5.7 us at tt and 7.6 us at ss, against the 1 us that the cold-start budget allows. Design runs of the previous follower with that filter (a deck of whirl_cp, whirl_vtmon and whirl_bias with a stand-in of the filter's values in kit devices) confirmed it. vtune took 8.65, 6.71 and 9.08 us to stay within 5 mV of taps 0, 32 and 63 at tt, and 6.10, 4.67 and 6.51 us at ff. At ss, taps 0 and 63 were still outside the band 11.8 us after the preset closed.

## 2 Cause

Two limits lie in series. The first was the follower. Its closed-loop output resistance was 3.3 k at the middle tap, 4.5 k at tap 63 and 8 k at tap 0 (5 uA forced into vhold at tt), and its two 27 uA tails capped what it could source. The second lies outside whirl_vtdac. While C1 charges through R1, vtune sits below vhold by the drop across the preset switch of whirl_cp, whose resistance in ohms is listed in the following table (20 uA through the closed switch).

| vhold | tt | ss | ff |
|---|---|---|---|
| 0.40 V | 274 | 431 | 163 |
| 0.85 V | 790 | 1379 | 375 |
| 1.30 V | 811 | 1039 | 631 |

The switch limit holds for any follower that regulates vhold. A characterisation deck that held vhold at the ideal tap with a voltage source, with the real switch and filter, gave the settling times listed in the following table, in us for taps 0, 32 and 63.

| Load | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| Redesigned filter (4.75 k, 160 pF) | 1.18, 2.87, 3.24 | 1.80, 4.18, 4.55 | 0.71, 1.82, 2.30 | 1.36, 5.77, 4.06 |
| whirl_lpf and 120 pF beside C1 (19 k, 160 pF) | 0.39, 6.28, 7.48 | 1.31, 9.30, 10.50 | 0.00, 3.74, 5.29 | not run |

A preset within 1 us is therefore out of reach for any design of whirl_vtdac on its present pins, and the follower can at best reach these figures.

## 3 Design

The follower is now a two-stage amplifier. The complementary input pairs of the previous follower are kept (6/1 and 12/1 low-Vt, now on 12 uA tails), so the selector sees the same gates. Their drains fold into a cascoded summing circuit (15 uA PMOS sources, an NMOS cascode mirror), whose output drives a standard-Vt PMOS common-source device (10/0.35) against a 24 uA NMOS sink copied from the bias unit. A Miller capacitor of 0.68 pF with a 6 k poly resistor in series (near 1/gm of the output device) compensates the loop, and the load capacitor on vhold is 0.45 pF.

The loop gain is 59 to 75 dB, so the closed-loop output resistance is 1 to 5 ohm at the middle and top taps and 10 to 35 ohm at tap 0 (20 uA forced into and out of vhold at the five points of the following table). When the preset closes on a discharged filter the output sources up to 0.7 mA, and vhold returns to its tap within about 0.1 us. From then on vtune approaches the tap as fast as the switch and filter allow. The follower sinks at most its 24 uA, which is ample for the hold, where it sinks under 10 uA. The gain error of the old follower (about 1.3 %) is gone, so every tap lies within 0.9 mV of (28 + k)/126 of vdd. The block has 327 MOSFETs (the code inverters included) in place of 317, and draws 13 to 19 uA more than before, most of it the sink's.

The loop margins, from the loop broken at the feedback gates (1 MH in series, 1 F injection) with the preset open and with the preset closed on the redesigned filter, are listed in the following table for taps 0, 32 and 63 (run folders ac_final2_* under /work/runs/hold/explore).

| Point | Preset open (phase margin, gain margin) | Preset closed |
|---|---|---|
| tt | 71 to 79 deg, 24 to 42 dB | 67 to 76 deg, 39 to 54 dB |
| ss | 66 to 76 deg, 24 to 47 dB | 66 to 75 deg, 42 to 58 dB |
| ff | 73 to 81 deg, 23 to 38 dB | 66 to 76 deg, 37 to 52 dB |
| ss, -40 C | 77 to 85 deg, 21 to 40 dB | 72 to 80 deg, 28 to 53 dB |
| ff, 125 C, 1.71 V | 57 to 68 deg, 22 to 46 dB | 61 to 72 deg, at least 44 dB |

A supply ramp of 1 us and of 10 us brings vhold to within 2 mV of tap 32 within 0.05 us of the ramp's end at ss, at ss and -40 C, and at ff (pu_final2_ss, pu_final2m40_ss, pu_final2_ff).

## 4 Attempts

The attempts are listed in the following table. Each run is a design deck of the circuit named, in a folder under /work/runs/hold/explore unless a full path is given.

| Attempt | Figure | Run |
|---|---|---|
| Folded cascode with a class-AB output (Monticelli control), Miller capacitors of 1 pF on both output gates, load capacitor 1.5 pF | preset 2.81 and 3.16 us at taps 32 and 63 at tt, at the bound, but the code steps rang at 7 MHz and tap_settle_ns was 664 | /work/runs/hold/v2_tt, st_v2_tt |
| Same with the capacitors moved to the cascode sources, 1 pF | tap settling 82 to 96 ns at tt, but 128 ns at ss against 120 | st_v3a_tt, st_v3a_ss |
| Cascode compensation with 0.5 pF | 112 ns at ss, gain margin 5 and 6 dB at the middle tap at ff | st_v3e_ss, ac_v3e_ff |
| Cascode compensation with 0.3 pF | settled at ss, rang after the change from code 31 to 32 at ff | st_v3f_ss, st_v3f_ff |
| Cascode compensation with a 2.5 pF load capacitor, or with the class-AB stacks resized | gain margin 2 to 5 dB at the middle tap at ff | ac_v3g_ff, ac_v3h_ff, ac_v3i_ff |
| Class-AB output, Miller capacitors of 0.5 pF with 8 k or 15 k in series | phase margin 27 and 40 deg at tap 0 at ff | ac_m1_ff, ac_m2_ff |
| Class-AB output, 0.34 pF with 29 k in series, load capacitor 0.45 pF | margins and settling met at tt, ss and ff, preset at the bound, but at ss, -40 C and 1.71 V the stacks of two gate voltages ran out of supply (vabp 4 mV), the output current fell to 0.5 uA and the loop oscillated (phase margin -25 deg, and vt_above toggled on every comparator ramp of the hold bench) | ac_final_ss-40, op_final-40_ss |
| Low-Vt output devices in the class-AB stage | fits at ss and -40 C, but at ss and at ff, 125 C and 1.71 V the PMOS output sits 0.11 V below vdd, the summing circuit loses its headroom and tap 0 is off by 15.7 mV | op_lvt1125_ff, op_st3a125_ff, op_st4_4125_ff |
| Wider control devices and half-size replicas, or the PMOS control device's body tied to its source | output current still 0.5 to 1 uA at ss and -40 C | op_st2-40_ss, op_st3b-40_ss |
| Class-AB control on the NMOS side only | a second operating point with vhold at 0 V and the output off | op_st5_tt |
| Class-A output with an 18 uA sink | cannot sink 20 uA, phase margin 49 deg at ff, 125 C and 1.71 V | ac_A6s_ff125, op_A6s_tt |
| Class-A output with a 24 uA sink, 0.68 pF with 29 k | crossover above 100 MHz, phase margin down to -11 deg | ac_A1_* |
| Class-A output with a 24 uA sink, 0.68 pF with 6 k (the design) | margins of section 3, settling at or below the previous follower's | ac_final2_*, st_A6_* |

## 5 Results

The hold bench was run on the present filter (whirl_lpf, R1 4.75 k, C1 160 pF) with `python3 benches/hold.py --corner CORNER --dir DIR`, adding `--temp -40 --vdd 1.71` for the crossing. The class-AB figures are those of the CI run of 236d215 (/work/ci_c, build/signoff/whirl/spec/hold). The class-A run folders are /work/runs/preset/hold2_tt, hold2_ss, hold_ff and hold2_ss_m40_1v71. All are schematic figures, listed in the following table.

| Figure | Limit | tt AB | tt A | ss AB | ss A | ff AB | ff A | ss, -40 C, 1.71 V, A |
|---|---|---|---|---|---|---|---|---|
| hold_error_mv | 25 | 17.45 | 17.52 | 16.03 | 15.95 | 18.94 | 18.88 | 18.30 |
| hold_drift_mv (uV) | 1000 | 1.18 | 1.18 | 2.82 | 2.88 | 0.28 | 0.21 | 2.18 |
| offset_mv | ±5 | 0.43 | 0.52 | 0.38 | 0.32 | 0.67 | 0.62 | 1.40 |
| hysteresis_mv, largest | 8 | 5.39 | 5.40 | 4.12 | 4.12 | 6.44 | 6.48 | 6.53 |
| hysteresis_min_mv | 2 | 5.16 | 5.29 | 4.01 | 3.96 | 6.38 | 6.32 | 6.03 |
| tap_step_min_mv | 10 | 14.28 | 14.28 | 13.57 | 13.55 | 15.00 | 15.00 | 13.57 |
| tap_step_max_mv | 16 | 14.32 | 14.30 | 13.59 | 13.57 | 15.05 | 15.03 | 13.63 |
| tap_error_max_mv | ±10 | -0.38 | -0.10 | -0.33 | 0.19 | -0.50 | -0.29 | -0.82 |
| tap_settle_ns | 120 | 87.9 | 83.9 | 114.1 | 108.1 | 67.1 | 65.7 | 99.8 |
| decision_ns | 140 | 62.4 | 62.4 | 76.4 | 75.4 | 48.1 | 49.9 | 66.3 |
| hold_settle_us | | 1.54 | 1.55 | 2.29 | 2.28 | 1.03 | 1.05 | 2.00 |
| supply_ua | | 107.0 | 121.1 | 93.5 | 100.4 | 127.0 | 147.7 | 99.4 |
| hold_preset_us, worst tap | 1 | 3.23 | 3.24 | 4.55 | 4.53 | 2.30 | 2.31 | 5.79 |
| hold_preset_32_us (cold-start tap) | | 2.87 | 2.88 | 4.19 | 4.19 | 1.83 | 1.83 | 5.79 |
| hold_preset_ma | | 0.55 | 0.61 | 0.44 | 0.47 | 0.72 | 0.80 | 0.53 |

Every row that the class-AB follower met is met with the class-A follower, and the preset from 0 V is unchanged within 0.03 us, because the switch and filter set it (section 2). The ten mismatch samples of hold_error_mismatch at tt read 18.25, 18.68, 19.00, 21.31, 19.36, 20.75, 20.78, 20.40, 18.21 and 19.62 mV against 25 mV (`signoff sim signoff/whirl.toml hold --corner tt --samples 10`, /work/runs/preset/hold_samples_tt, and sample 3 rerun on the same header and netlist in /work/runs/preset/hold_sample3_runt). On the bench of commit 65bf273 sample 3 gave no figure, since its comparator left a runt at the rising trip of tap 63, and the bench now drops vt_above pulses shorter than 50 ns, as the bench written with this follower did (note "Hold bench: cost of a nominal and of a mismatch sample run", section 3). At ff the hold deck of tap 63 found no operating point by gmin or source stepping, and ngspice's transient operating point dropped the deck's .ic, so vtune started 0.5 V below the tap and hold_settle_us read 2.72 us (/work/runs/preset/hold_ff_old). A nodeset of vhold at its tap now lets gmin stepping converge, and the bench fails a hold whose vtune starts more than 1 mV from its .ic.

## 6 Restore from above the tap

The follower sinks at most its 24 uA, so a preset that must pull vtune down is slew-limited at about 0.15 V/us. The vtune check's restore is the case, where the preset closes on the middle tap from wherever the check left vtune. `python3 benches/hold.py --restore` starts vtune and C1 at 0.4 V and at 1.3 V, and gives the times listed in the following table, in us. The previous switch's runs are in /work/runs/preset/restore_POINT, the present switch's (section 7) in /work/runs/switch/restore_POINT, and those with C1 of 200 pF in /work/runs/i21h/restore_POINT (schematic). The other rows are with C1 of 160 pF.

| Start | Switch | tt | ss | ff | ss, -40 C, 1.71 V |
|---|---|---|---|---|---|
| 0.4 V, vtune within 5 mV | previous | 2.33 | 3.37 | 1.47 | 4.97 |
| 0.4 V, vtune within 5 mV | present | 0.03 | 0.04 | 0.02 | 0.02 |
| 1.3 V, vtune within 5 mV | previous | 3.18 | 5.01 | 1.83 | 6.48 |
| 1.3 V, vtune within 5 mV | present | 2.28 | 3.46 | 1.45 | 3.14 |
| 1.3 V, C1 within 0.1 V | previous | 2.20 | 3.39 | 1.39 | 3.28 |
| 1.3 V, C1 within 0.1 V | present | 2.15 | 3.32 | 1.38 | 3.00 |
| 0.4 V, vtune within 5 mV | present, C1 of 200 pF | 0.03 | 0.04 | 0.02 | 0.02 |
| 1.3 V, vtune within 5 mV | present, C1 of 200 pF | 2.77 | 4.23 | 1.75 | 3.83 |
| 1.3 V, C1 within 0.1 V | present, C1 of 200 pF | 2.67 | 4.13 | 1.69 | 3.72 |

With the class-AB follower of commit 5f27a01 the previous switch gave 3.37 and 3.65 us at ss from 0.4 and 1.3 V (/work/runs/preset/restore_ab_ss). From 0.4 V the present switch lets the follower source the charge at once. From 1.3 V the restore is still the sink's slew, since C1 alone must lose 70 pC (88 pC with 200 pF). What the restore means for the controller is in note "Logic: band search started before the preset settled", section 4.

## 7 Preset switch

### 7.1 Design

While C1 charges through R1, vtune sits at Rs / (R1 + Rs) of C1's distance from the tap, and that distance decays with (R1 + Rs) C1, at least R1 C1 = 0.76 us. For vtune to come within 5 mV of a tap V within 1 us, Rs V must stay under about 85 ohm V (the model's preset gives 1.0 us at the middle tap with 100 ohm), which the previous switch (4/0.15 NMOS, 8/0.35 low-Vt PMOS) missed by 15 to 30 times. The switch of whirl_cp is now a 64/0.15 low-Vt NMOS (nf 8) beside a 192/0.35 low-Vt PMOS (nf 24), sized over the whole tap range at the four points of the hold bench. The hardest point is ss, -40 C and 1.71 V near 0.95 V, where the NMOS has given out and the PMOS is barely on. The low-Vt NMOS gives 53 ohm at the middle tap there, against 153 ohm for a standard NMOS of the same size. Off, its gate sits about 0.4 V or more below both of its ends over the tap range.

Each gate turns on hard and turns off on a ramp. The NMOS gate is pulled down through a 2 uA copy of the pump's NMOS reference (1/1, gate on vbn), and the PMOS gate is pulled up through a 7 uA copy of the PMOS reference (8/1, gate on vbp), so both gates leave in 25 to 90 ns. That is slow against the follower, so most of the channel charge flows into vhold while the switch still conducts, and the follower returns it. The drivers are hand-written inverters of two or three devices (NMOS gate from presetb of the kit inv_1, PMOS gate from preset), 8 MOSFETs in place of 2.

The on-resistance was read in whirl_cp with vhold forced and vtune 2 mV above it (preset high minus preset low), and is listed in ohms in the following table (design runs, /work/runs/switch/cand/main/POINT, `cand.py ron`).

| Point | Tap 0 | Tap 32 | Tap 63 | Worst Rs V over the tap range |
|---|---|---|---|---|
| tt | 15 | 27 | 32 | 45 ohm V at 1.13 V |
| ss | 25 | 45 | 44 | 60 ohm V at 1.06 V |
| ff | 10 | 16 | 24 | 33 ohm V at 1.23 V |
| ss, -40 C, 1.71 V | 14 | 53 | 38 | 84 ohm V at 0.95 V |
| ff, 125 C, 1.71 V | 19 | 30 | 33 | 44 ohm V at 1.18 V |
| tt, previous switch | 274 | 820 | 803 | 1282 ohm V at 1.03 V |

### 7.2 Costs

The costs of the larger switch are listed in the following table. Each comes from a design deck in /work/runs/switch/cand (cand.py and leak.py), with the previous switch beside it where it was run.

| Cost | Present | Previous |
|---|---|---|
| Capacitance of whirl_cp on vtune at 0.85 V, 100 MHz, tt | 1.744 pF | 1.672 pF |
| C1 moved by the opening, taps 0, 32, 63, tt | -0.21, +0.02, +0.18 mV | -0.02, 0.00, +0.04 mV |
| Worst over tt, ss, ff, ss -40 C, ff 125 C 1.71 V | -0.28 mV (ff, 125 C, tap 0) | not run |
| Largest vtune step at the opening, all points | 7.1 mV | 2.2 mV (tt) |
| Switch leakage, vhold and vtune 0.9 V apart, ff, 125 C, 1.71 V | 4.9 nA | 0.43 nA |
| Switch leakage, 125 C, vtune near vhold | 0.2 nA | 0.012 nA |
| Follower phase margin, preset closed on whirl_lpf, taps 0, 32, 63 | 46 to 73 deg | 56 to 75 deg |
| Follower gain margin, preset closed | 23 to 61 dB | 29 to 60 dB |
| Gate ramps after preset falls | 25 to 90 ns | under 1 ns |

The opening was run with the pump disabled, the preset closed for 2 us on a tap and then opened, and C1's move read 0.8 us later. With hard edges (inverters of 2/4 and 8/16) the same switch moved C1 by -0.34, +0.34 and +1.45 mV at taps 0, 32 and 63 at tt, and stepped vtune by 80 mV at tap 63. The leakage is 5 nA only with the two nodes 0.9 V apart, which in lock they never are (the tracked tap lies within a step of vtune). At 0.8 mA of pump current 5 nA is 0.06 ps of static offset. The phase margin is the follower's loop broken at its feedback gates (1 MH in series, 1 F injection) with the preset closed, and the lowest figures, 46 and 47 deg, are at taps 32 and 63 at ff, 125 C and 1.71 V. The present switch hands the follower C2 and the pump's capacitance through 30 ohm instead of 800 ohm.

The extra 72 fF on vtune moves the linear loop's peaking at icp code 01 from 1.262 to 1.281 dB at ss and from 1.405 to 1.409 dB at ff, with the bandwidth at 2.062 and 2.011 MHz (model's short run, `python3 benches/model.py --linear --corner CORNER`, /work/runs/switch/lin_ss and lin_ff against lin_ss_base and lin_ff_base of the previous switch).

### 7.3 Attempts

The attempts are listed in the following table (design runs of whirl_cp's preset section alone, folders under /work/runs/switch/cand named by variant).

| Attempt | Figure | Variant |
|---|---|---|
| Switch of 64 and 192 um, hard-edged drivers | preset 0.25 and 0.35 us worst at tt and ss -40 C, but C1 moved +1.45 mV and vtune 80 mV at tap 63 at tt | A |
| Same with half-size dummies on vtune, driven one inverter late | C1 +0.46 mV at tap 63, but 0.38 pF more on vtune (2.12 pF) and 80 mV still on vtune | B |
| Weak turn-off devices of 0.42/2 | C1 +0.15 mV at tap 63, but the NMOS gate still left in 10 ns and tap 0 moved -0.41 mV | C1 |
| Reference-fed ramps of 3 and 15 uA | C1 +0.43 mV at tap 63 | C3 |
| Reference-fed ramps of 0.5/1 and 5/1 | C1 within 0.18 mV, but the NMOS gate took 130 ns | C4 |
| Reference-fed ramps of 1/1 and 8/1, PMOS current source at the rail | C1 within 0.23 mV at tt, ss, ff and ss -40 C, but the ff hold deck of tap 63 found no operating point (gmin and source stepping failed and the transient operating point dropped vtune's .ic, /work/runs/switch/conv_ff) | D |
| The same with the PMOS current source beside the gate (the design) | every hold deck converges, figures of section 7.4 | main |

### 7.4 Results

The hold bench was run with `python3 benches/hold.py --corner CORNER --dir /work/runs/switch/hold_POINT` (hold_tt, hold_ss, hold_ff, hold_ss_m40_1v71, the last with `--temp -40 --vdd 1.71`), on the schematic. Its figures are listed in the following table.

| Figure | Limit | tt | ss | ff | ss, -40 C, 1.71 V |
|---|---|---|---|---|---|
| hold_preset_us, worst tap | 1 | 0.223 | 0.343 | 0.113 | 0.343 |
| Worst tap | | 63 | 63 | 63 | 32 |
| hold_preset_0_us, _32_us, _63_us | | 0.050, 0.022, 0.223 | 0.060, 0.033, 0.343 | 0.030, 0.015, 0.113 | 0.063, 0.343, 0.318 |
| hold_preset_ma | | 0.66 | 0.52 | 0.84 | 0.64 |
| hold_settle_us | | 0.110 | 0.126 | 0.076 | 0.102 |
| hold_drift_mv (uV) | 1000 | 11.3 | 9.9 | 5.4 | 9.7 |
| hold_error_mv | 25 | 17.53 | 15.96 | 18.88 | 18.31 |
| tap_settle_ns | 120 | 83.9 | 108.1 | 65.7 | 99.8 |
| decision_ns | 140 | 62.4 | 75.4 | 49.9 | 66.3 |

Every other figure (taps, comparator offset and hysteresis, supply) reads as in section 5. The hold now settles from 40 mV in about 0.1 us in place of 1 to 2.3 us. The departure grew from 1 to 3 uV to 5 to 11 uV, about a hundredth of its row.

The pump bench at tt (`python3 benches/pump.py --corner tt --dir /work/runs/switch/pump_tt`) reads leak_na 0.00882, static_offset_ps -1.7357, mismatch_max_pct 0.3724, preset_v 0.857143, preset_error_mv 0.00004 and preset_settle_us 0.027, against 0.00883, -1.7357, 0.3724, 0.857143, 0.00016 and 2.243 for the tree before the change (/work/runs/switch/pump_tt_base). The pump's DC decks hold the switch open at tap 0, where its leakage at tt is a few pA.

## 8 Open points

The preset from 0 V now meets its row at every point, and the controller's preset wait no longer sets the start (note "Logic: band search started before the preset settled"). The restore from above the tap is still the follower's 24 uA slew (section 6). The opening ramp overlaps the first cycles in which the pump runs, so a few of the first pulses partly reach vhold, and the model opens the preset at once. The follower's phase margin with the preset closed is 10 deg lower than before at ff, 125 C and 1.71 V, and was read by the broken-loop run only. The pump bench was run at tt alone.

The follower's operating point is harder for ngspice to find (about 1900 Newton iterations in place of 370), which made every deck's operating point dearer (note "Hold bench: cost of a nominal and of a mismatch sample run", section 2).
