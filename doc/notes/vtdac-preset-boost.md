# vtdac: preset from 0 V into the redesigned filter

Main carries the follower's first, class-AB version (commit 5f27a01), which the CI run of 301b9a1 measured at tt, ss and ff. Sections 3 to 5 describe its successor with a class-A output and a 24 uA sink, kept in main's history at commit fc3d749 and not adopted, because the class-AB version was the one run through CI. The class-AB version loses its quiescent current and oscillates at ss, -40 C and 1.71 V (section 4), so it must be replaced (pending, hold_follower_cold_low_supply).

## 1 Observation

The review of the third revision (finding T4) found that the hold's follower charged the redesigned filter (R1 about 4.75 k, C1 about 160 pF, C2 1.33 pF) from 0 V in 5.7 us at tt and 7.6 us at ss, against the 1 us that the cold-start budget allows. Design runs of the previous follower with that filter (a deck of whirl_cp, whirl_vtmon and whirl_bias with a stand-in of the filter's values in kit devices) confirmed it. vtune took 8.65, 6.71 and 9.08 us to stay within 5 mV of taps 0, 32 and 63 at tt, and 6.10, 4.67 and 6.51 us at ff. At ss, taps 0 and 63 were still outside the band 11.8 us after the preset closed.

## 2 Cause

Two limits lie in series. The first was the follower. Its closed-loop output resistance was 3.3 k at the middle tap, 4.5 k at tap 63 and 8 k at tap 0 (5 uA forced into vhold at tt), and its two 27 uA tails capped what it could source. The second is outside whirl_vtdac. While C1 charges through R1, vtune sits below vhold by the drop across the preset switch of whirl_cp, whose resistance is listed in the following table (20 uA through the closed switch).

| vhold | tt | ss | ff |
|---|---|---|---|
| 0.40 V | 274 | 431 | 163 |
| 0.85 V | 790 | 1379 | 375 |
| 1.30 V | 811 | 1039 | 631 |

The switch limit holds for any follower that regulates vhold. A characterisation deck that held vhold at the ideal tap with a voltage source, with the real switch and filter, gave the settling times listed in the following table, in us.

| Load | tt (taps 0, 32, 63) | ss | ff |
|---|---|---|---|
| Redesigned filter (4.75 k, 160 pF) | 1.18, 2.87, 3.24 | 1.80, 4.18, 4.55 | 0.71, 1.82, 2.30 |
| whirl_lpf and 120 pF beside C1 (19 k, 160 pF) | 0.39, 6.28, 7.48 | 1.31, 9.30, 10.50 | 0.00, 3.74, 5.29 |

A preset within 1 us is therefore out of reach for any design of whirl_vtdac on its present pins, and the follower can at best reach these figures.

## 3 Design

The follower is now a two-stage amplifier. The complementary input pairs of the previous follower are kept (6/1 and 12/1 low-Vt, now on 12 uA tails), so the selector sees the same gates. Their drains fold into a cascoded summing circuit (15 uA PMOS sources, an NMOS cascode mirror), whose right branch drives the gates of the output devices (pfet 10/0.35, nfet 4/0.35). A floating class-AB control between the two gates (a low-Vt PMOS and NMOS whose gates are set by stacks that repeat the control device and an eighth of the output device) holds the output at 3.5 to 7.5 uA while vhold is at its tap. Each output gate has a Miller capacitor of 0.34 pF with a 29 k poly resistor in series, which moves the Miller zero into the left half-plane. The load capacitor on vhold is 0.45 pF, since a larger one lowered the gain margin at ff.

The loop gain is 59 to 75 dB, so the closed-loop output resistance is 1 to 2 ohm at the middle and top taps and 12 to 18 ohm at tap 0 (20 uA forced into and out of vhold at tt, run folder /work/runs/hold/explore/op_final_tt). When the preset closes on a discharged filter the output sources up to 0.6 mA, and vhold returns to its tap within about 0.1 us. From then on vtune approaches the tap as fast as the switch and filter allow. The gain error of the old follower (about 1.3 %) is gone, so every tap now lies within 0.5 mV of (28 + k)/126 of vdd.

The loop margins, from the loop broken at the feedback gates (1 MH in series, 1 F injection) with the preset open and with the preset closed on the redesigned filter, are listed in the following table.

| Corner | Preset open (phase margin, gain margin) | Preset closed |
|---|---|---|
| tt | 67 to 80 deg, 11 to 25 dB | 81 to 87 deg, 27 to 52 dB |
| ss | 77 to 92 deg, 11 to 23 dB | 86 to 94 deg, 26 to 47 dB |
| ff | 60 to 74 deg, 11 to 25 dB | 76 to 80 deg, 28 to 39 dB |

A supply ramp of 1 us and of 10 us brings vhold to within 2 mV of tap 32 within 0.04 us of the ramp's end at ss and ff (pu_final_ss, pu_final_ff). The block has 337 MOSFETs in place of 317.

## 4 Attempts

The attempts are listed in the following table. Each run is a design deck of the circuit named, with its folder under /work/runs/hold/explore unless a full path is given.

| Attempt | Figure | Run |
|---|---|---|
| Folded cascode and class-AB output, Miller capacitors of 1 pF from the output gates, load capacitor 1.5 pF | preset 2.81 and 3.16 us at taps 32 and 63 at tt, at the bound, but the code steps rang at 7 MHz and tap_settle_ns was 664 | /work/runs/hold/v2_tt, st_v2_tt |
| Same with the capacitors moved to the cascode sources, 1 pF | tap settling 82 to 96 ns at tt, but 128 ns at ss against 120 | st_v3a_tt, st_v3a_ss |
| Cascode compensation with 0.5 pF | 112 ns at ss, gain margin 5 and 6 dB at the middle tap at ff | st_v3e_ss, ac_v3e_ff |
| Cascode compensation with 0.3 pF | settled at ss, rang after the change from code 31 to 32 at ff | st_v3f_ss, st_v3f_ff |
| Cascode compensation with a 2.5 pF load capacitor, or with the class-AB stacks resized | gain margin 2 to 5 dB at the middle tap at ff | ac_v3g_ff, ac_v3h_ff, ac_v3i_ff |
| Miller capacitors of 0.5 pF with 8 k or 15 k in series | phase margin 27 and 40 deg at tap 0 at ff | ac_m1_ff, ac_m2_ff |
| Miller capacitors of 0.5 pF with 24 k in series | margins met, tap settling 120 to 122 ns at ss | ac_m3_ss, st_m3_ss, st_m6_ss |
| Miller capacitors of 0.34 pF with 29 k in series, load capacitor 0.45 pF (the design) | margins of section 3, tap settling 114 ns at ss, preset at the bound | ac_final_tt, ac_final_ss, ac_final_ff |

## 5 Results

The preset times of the design are listed in the following table, in us for taps 0, 32 and 63, with the worst of the three first. The first two rows come from the design decks (`python3 go.py CORNER CODE big|new final ab/final.spice`, run folders run_final_CORNER_LOAD_CODE under /work/runs/hold/explore). The last two come from the hold bench (`python3 benches/hold.py --corner CORNER --dir /work/runs/hold/after_CORNER`), and for the previous follower from the bench's preset decks on the previous circuits (/work/runs/hold/before_preset_CORNER). All are schematic figures.

| Load and follower | tt | ss | ff |
|---|---|---|---|
| Redesigned filter, this follower | 3.22 (1.10, 2.85, 3.22) | 4.52 (1.70, 4.17, 4.52) | 2.28 (0.66, 1.81, 2.28) |
| whirl_lpf and 120 pF, this follower | 7.46 (0.41, 6.27, 7.46) | 10.48 (1.30, 9.28, 10.48) | 5.27 (0.04, 3.72, 5.27) |
| whirl_lpf alone, this follower (hold_preset_us) | 1.85 (0.05, 1.57, 1.85) | 2.61 (0.23, 2.33, 2.61) | 1.32 (0.03, 0.94, 1.32) |
| whirl_lpf alone, previous follower | 4.00 (3.58, 3.21, 4.00) | 5.43 (4.88, 4.50, 5.43) | 2.89 (2.57, 2.26, 2.89) |

The first two rows lie within 0.1 us of the bounds of section 2. The peak current that the follower draws to source the preset (hold_preset_ma, the rise of the block's supply current above its level before the preset closes) is 0.46, 0.37 and 0.59 mA at tt, ss and ff with whirl_lpf alone, and 0.48, 0.38 and 0.62 mA with the redesigned filter, against 0.06, 0.04 and 0.08 mA for the previous follower. The block's output capacitance discharges into vtune through vss when the preset closes, so the block's total output current peaks at 1 to 2.3 mA for a few ns, before and after alike.

The hold rows at the three corners are listed in the following table, before (the previous bench and follower, run folders /work/runs/hold/base_tt through signoff, /work/runs/hold/before_ss and before_ff) and after (the present bench and follower, /work/runs/hold/after_tt, after_ss and after_ff). Both are schematic figures.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| tap_step_mv | 14.10 | 14.29 | 13.37 | 13.58 | 14.82 | 15.01 |
| tap_step_min_mv | 14.05 | 14.28 | 13.35 | 13.57 | 14.76 | 15.00 |
| tap_step_max_mv | 14.19 | 14.32 | 13.40 | 13.59 | 14.95 | 15.05 |
| tap_error_max_mv | 6.28 | -0.38 | 6.77 | -0.33 | 5.91 | -0.50 |
| tap_settle_ns | 85.9 | 87.9 | 110.1 | 114.1 | 68.0 | 67.1 |
| decision_ns | 70.4 | 62.4 | 85.4 | 76.4 | 55.9 | 48.1 |
| offset_mv | 0.55 | 0.43 | 0.44 | 0.38 | 0.70 | 0.67 |
| hysteresis_mv | 5.47 | 5.39 | 4.18 | 4.12 | 6.43 | 6.44 |
| hysteresis_min_mv | 5.31 | 5.16 | 3.90 | 4.01 | 6.26 | 6.38 |
| hold_drift_mv | 0.0011 | 0.0006 | 0.0019 | 0.0007 | 0.0023 | 0.0020 |
| hold_settle_us | 2.57 | 0.37 | 3.56 | 0.66 | 1.82 | 0.18 |
| hold_error_mv | 17.47 | 17.45 | 15.93 | 16.03 | 18.88 | 18.94 |
| supply_ua | 105.2 | 107.0 | 87.0 | 93.5 | 128.4 | 127.0 |

The tap steps now equal the ideal step (vdd/126), since the follower's gain error is gone, and the held error rises by the same amount. The hysteresis and offset figures come from shorter ramps in the present bench and move within their numerical noise (hold-bench-cost.md, section 3).

## 6 Open points

A preset within 1 us cannot be met, so the hold_preset_us row (at most 1.0 us) fails with this design at every corner once the redesigned filter is merged (2.3 to 4.5 us). Three routes remain, none of them inside whirl_vtdac on its present pins. The controller can hold the band search until vtune has settled, about 5 us at ss, which leaves the cold start near 21 us against 25 us. A preset input on whirl_vtdac would let the follower sense vtune in place of vhold while the preset is closed, which takes the switch out of the loop, but the pin list is fixed by the model and loop benches and by whirl_pll's deck. That route was not simulated. A lower-resistance preset switch in whirl_cp would shorten the bound in proportion. The model's cold start should preset through the times of section 5.

The follower's operating point is harder for ngspice to find (about 1400 Newton iterations in place of 370), which made every deck's operating point dearer (hold-bench-cost.md, section 2).
