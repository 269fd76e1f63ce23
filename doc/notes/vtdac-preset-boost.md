# vtdac: preset from 0 V into the redesigned filter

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

The preset times of the design are listed in the following table, in us for taps 0, 32 and 63, with the worst of the three first. The first two rows come from the design decks (`python3 go.py CORNER CODE new|big final2 ab/final2.spice`, with TEMP_C=-40 for ss at -40 C, run folders run_final2*_CORNER_LOAD_CODE under /work/runs/hold/explore). The third row comes from the hold bench (`python3 benches/hold.py --corner CORNER --dir /work/runs/hold/after_POINT`), and the last from the bench's preset decks on the previous circuits (/work/runs/hold/before_preset_*). All are schematic figures.

| Load and follower | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| Redesigned filter, this follower | 3.22 (1.11, 2.86, 3.22) | 4.52 (1.71, 4.16, 4.52) | 2.28 (0.66, 1.81, 2.28) | 5.76 (1.28, 5.76, 4.04) | not run |
| whirl_lpf and 120 pF, this follower | 7.46 (0.41, 6.27, 7.46) | 10.47 (1.31, 9.28, 10.47) | 5.27 (0.01, 3.73, 5.27) | not run | not run |
| whirl_lpf alone, this follower (hold_preset_us) | 1.87 (0.02, 1.58, 1.87) | 2.60 (0.24, 2.31, 2.60) | 1.32 (0.01, 0.93, 1.32) | 3.30 (0.02, 3.30, 2.32) | 1.61 (0.16, 1.20, 1.61) |
| whirl_lpf alone, previous follower | 4.00 (3.58, 3.21, 4.00) | 5.43 (4.88, 4.50, 5.43) | 2.89 (2.57, 2.26, 2.89) | 4.96 (4.20, 4.44, 4.96) | 3.31 (3.06, 2.80, 3.31) |

The first two rows lie within 0.1 us of the bounds of section 2. The peak current that the follower draws to source the preset (hold_preset_ma, the rise of the block's supply current above its level before the preset closes) is 0.52, 0.39 and 0.68 mA at tt, ss and ff with whirl_lpf alone, and 0.53, 0.40 and 0.70 mA with the redesigned filter, against 0.06, 0.05 and 0.08 mA for the previous follower. The block's output capacitance discharges into vtune through vss when the preset closes, so the block's total output current peaks at 1 to 2.4 mA for a few ns, before and after alike.

The hold rows are listed in the following table, before (the previous bench and follower, /work/runs/hold/base_tt through signoff, /work/runs/hold/before_ss and before_ff, and for the two crossings the runs of vtdac-design.md, section 5, in its earlier version) and after (the present bench and follower, /work/runs/hold/after_tt, after_ss, after_ff, after_ss_m40 and after_ff_125_1v71). All are schematic figures.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | ss, -40 C before | after | ff, 125 C, 1.71 V before | after |
|---|---|---|---|---|---|---|---|---|---|---|
| tap_step_mv | 14.10 | 14.29 | 13.37 | 13.57 | 14.82 | 15.00 | 13.37 | 13.58 | 13.34 | 13.56 |
| tap_step_min_mv | 14.05 | 14.28 | 13.35 | 13.55 | 14.76 | 15.00 | 13.26 | 13.57 | 13.27 | 13.54 |
| tap_step_max_mv | 14.19 | 14.30 | 13.40 | 13.57 | 14.95 | 15.03 | 13.48 | 13.63 | 13.35 | 13.57 |
| tap_error_max_mv | 6.28 | -0.10 | 6.77 | 0.19 | 5.91 | -0.29 | 6.71 | -0.82 | 8.57 | 0.47 |
| tap_settle_ns | 85.9 | 83.9 | 110.1 | 108.1 | 68.0 | 65.7 | 102 | 99.8 | 76 | 73.9 |
| decision_ns | 70.4 | 62.4 | 85.4 | 75.4 | 55.9 | 49.9 | 72 | 66.3 | 69 | 60.5 |
| offset_mv | 0.55 | 0.52 | 0.44 | 0.32 | 0.70 | 0.62 | 1.26 | 1.40 | -0.49 | -0.53 |
| hysteresis_mv | 5.47 | 5.40 | 4.18 | 4.12 | 6.43 | 6.48 | 6.03 | 6.53 | 4.95 | 4.97 |
| hysteresis_min_mv | 5.31 | 5.29 | 3.90 | 3.96 | 6.26 | 6.32 | 5.82 | 6.03 | 4.80 | 4.71 |
| hold_drift_mv (uV) | 1.1 | 0.35 | 1.9 | 0.74 | 2.2 | 2.0 | 0.3 | 0.27 | 1.9 | 1.3 |
| hold_settle_us | 2.57 | 0.38 | 3.56 | 0.65 | 1.82 | 0.17 | 3.05 | 0.53 | 2.18 | 0.42 |
| hold_error_mv | 17.47 | 17.52 | 15.93 | 15.95 | 18.88 | 18.88 | 17.76 | 18.30 | 16.32 | 16.59 |
| supply_ua | 105.2 | 121.1 | 87.0 | 100.4 | 128.4 | 147.7 | 83 | 99.4 | 108 | 124.4 |

The tap steps now equal the ideal step (vdd/126), since the follower's gain error is gone, and the held error rises by that amount. The hysteresis and offset come from shorter ramps in the present bench (hold-bench-cost.md, section 3), and at ss and -40 C the hysteresis at tap 63 reads 0.5 mV higher.

## 6 Open points

A preset within 1 us cannot be met, so a hold_preset_us row of at most 1.0 us fails with this design at every corner once the redesigned filter is merged (2.3 to 5.8 us). Three routes remain, none of them inside whirl_vtdac on its present pins. The controller can hold the band search until vtune has settled, about 6 us at ss, which leaves the cold start near 22 us against 25 us. A preset input on whirl_vtdac would let the follower sense vtune in place of vhold while the preset is closed, which takes the switch out of the loop, but the pin list is fixed by the model and loop benches, which instantiate the block. That route was not simulated. A lower-resistance preset switch in whirl_cp would shorten the bound in proportion. The model's cold start should preset through the times of section 5.

The sink limits what the follower can pull down to 24 uA, so a restore from above the tap in the vtune check is no faster than with the previous follower. The follower's operating point is harder for ngspice to find (about 1900 Newton iterations in place of 370), which made every deck's operating point dearer (hold-bench-cost.md, section 2).
