# VCO: Kvco at the lock point

## 1 Seen

Kvco at the lock point is 89.7 / 88.7 / 97.8 MHz/V at tt / ss / ff on the extracted core, tail pair, varactors and bank (vco bench in the CI run of 43238d8), against the design budget of 56 to 84 MHz/V (vco_kvco in signoff/whirl.toml). The fine range in the same runs is 2.35 / 1.96 / 2.67 band steps against at least 1.7. The crossings reach 94.0 MHz/V (slow and cold), 107.2 MHz/V (passives high against fast) and 87.7 MHz/V (sf hot), as note Shortest benches at the crossings, section 8, records.

## 2 Cause

The varactor gates follow the tank through the 2 pF coupling capacitors, so each gate swings by about 0.55 V peak at the corners' amplitude of 0.64 to 0.66 V a side. Each group's C-V step is therefore spread over about ±0.55 V of vtune, nearly the whole 0.4 to 1.3 V window, and the tuning curve is one wide hump of slope. Group b (290 µm, channel at 0.97 vdd) sets most of it, with the curve's steepest part near 0.8 V of vtune at tt. Calibration places the lock point within about 0.2 V of 0.85 V, so Kvco there is close to the peak slope, which is 1.25 times the mean slope over the window at tt. Shrinking the varactor moves Kvco and the fine range in proportion. ss allows 13 % less span (1.96 to 1.7 steps) and ff needs 14 % less slope (97.8 to 84 MHz/V), so no scaling meets both, and the curve itself has to change.

The amplitude sets the spread, so Kvco also moves with the tail current. The cold cases, whose PTAT tail runs at about 5 mA and 0.50 to 0.53 V a side, have a narrower hump and the highest Kvco. The hot cases spread the hump past the window's ends and have the smallest fine range.

## 3 Curve study

Candidate forms were compared on the varactor alone before the VCO bench was run. A small deck drives the two tank pins of the extracted varactor with opposite 2.4 GHz sines of the corner's amplitude around vdd, feeds vtune through the bench's 1 kΩ and 1.33 pF, runs 27 ns like the bench, and takes the capacitance a side from the fundamental of the pin current (/work/runs/kvco/cv, ceff.py with variant.py, 20 to 45 s of ngspice a curve). Two figures are read from each curve: the span of capacitance from 0.4 to 1.3 V, which sets the fine range, and the largest slope from 0.7 to 1.05 V, which sets Kvco at any lock point there. For the first attempt the study gave 0.923 and 0.922 at ss, and the VCO bench then gave 0.923 for the fine range and 0.920 for Kvco, so the study predicts the bench well.

The study's main results, as ratios to today's varactor, are listed in the following table.

| Form | Span tt / ss / ff | Peak slope tt / ss / ff | Span, slow and cold |
|---|---|---|---|
| group b 250 µm | 0.925 / 0.923 / 0.927 | 0.925 / 0.922 / 0.925 | not run |
| chanb tied to vdd, group a 200 µm 0.4 V below vbvar, group b 250 µm | 0.698 / 0.705 / 0.682 | 0.642 / 0.661 / 0.636 | not run |
| group a 220 µm 0.35 V below vbvar, group b 330 µm | 0.898 / 0.917 / 0.877 | 0.856 / 0.880 / 0.835 | 0.853 |
| group a 220 µm on its own divider at 0.61 vdd, group b 300 µm | 0.842 / 0.939 / 0.811 | 0.799 / 0.908 / 0.768 | 0.688 |

Tying chanb to vdd gains little, since the hump moves to the top of the window, where less of it lies inside, and it would raise the gate-to-channel stress at vtune 0.4 V. A larger group a on a channel about 0.35 V below vbvar puts its hump under the low end of the window, where it adds span at 0.4 to 0.7 V and little slope at the lock point, and a larger group b then restores the span. This gains 4 to 5 % of span for a given slope at each corner (none at the two cold crossings), and about 10 % of ss's span against ff's slope, since the peak slope falls most at ff. A divider from vdd gains more at ss, where it holds group a higher than vbvar does at 125 °C, but at ss and -40 °C vbvar lies 0.3 V higher and the divider does not follow it, so the span at slow and cold falls to 0.69 of today's, about 1.62 steps.

## 4 Attempts

Every attempt is a what-if on copies of the merged extracted netlists in the run folder (`python3 benches/vco.py --corner C --extracted FOLDER/extracted --dir FOLDER/C`), with the bank's two fixed MIM capacitors (XCfixp and XCfixn, 11.35 µm) resized so that the band centres stay within 0.2 % of today's. The attempts are listed in the following table, with the base from the CI run of 43238d8.

| # | Change | Run folder | Kvco tt / ss / ff (MHz/V) | Fine range tt / ss / ff (steps) |
|---|---|---|---|---|
| base | group a 110 µm on vbvar, group b 290 µm on 0.97 vdd | CI run of 43238d8 | 89.7 / 88.7 / 97.8 | 2.35 / 1.96 / 2.67 |
| 1 | group b 250 µm, fixed MIM 11.52 µm | /work/runs/kvco/a1 | not run / 81.7 / 91.2 | not run / 1.81 / 2.46 |
| 2 | group a 220 µm on a channel 0.35 V below vbvar (an ideal level shift in the copied netlist), group b 330 µm, fixed MIM 11.03 µm | /work/runs/kvco/a2 | 76.4 / 78.5 / 82.5 | 2.15 / 1.80 / 2.41 |
| 3 | group a and b and fixed MIM as 2, with vbvar itself lowered in whirl_bias by moving the replica's gate from vpre (17/36 vdd) to lad10 (10/36 vdd) | /work/runs/kvco/a3 | 77.5 / 82.0 / 83.1 | 2.27 / 1.92 / 2.52 |

In attempt 3 the bias bench (`python3 benches/bias.py --corner C` in a copy of the tree, /work/runs/kvco/a3/bias_C) gives vbvar of 1.173 / 1.030 / 1.237 V at tt / ss / ff against 1.451 / 1.293 / 1.525 V, a drop of 0.26 to 0.29 V, since the replica's body effect grows as its source falls. Each bench run took 3.7 to 5.9 core-minutes on a machine loaded well past its eight cores. Every other row of the vco bench stayed met in attempts 2 and 3 (coverage, overlap, band steps of 22.27 to 39.39 MHz, start-up gain of 3.47 or more, C2/C1, peak gate voltage of 1.922 V or less, steering). The crossings of attempt 3 are listed in the following table against today's blocks (note Shortest benches at the crossings, section 8).

| Crossing | Kvco today (MHz/V) | Kvco, attempt 3 | Fine range today (steps) | Fine range, attempt 3 | Largest band step, attempt 3 (MHz) |
|---|---|---|---|---|---|
| Slow and cold | 94.0 | 73.2 | 2.36 | 2.25 | 40.35 |
| Passives high against fast | 107.2 | 101.7 | 2.48 | 2.29 | 41.25 |
| sf hot | 87.7 | 82.3 | 1.876 | 1.804 | 41.36 |

The band steps do not move with the varactor, so the crossings' band step misses stand (vco_cross_band_step).

## 5 Result

The best figure is attempt 2's, 76.4 / 78.5 / 82.5 MHz/V at tt / ss / ff with 2.15 / 1.80 / 2.41 steps of fine range, from the extracted layouts with the varactor's netlist changed as a what-if. It meets the budget at the three corners, with 1.5 MHz/V to spare at ff. Attempt 3 makes the level with the kit's devices, since vbvar feeds only the varactors, and meets it too, with 77.5 / 82.0 / 83.1 MHz/V and 2.27 / 1.92 / 2.52 steps, at two of the crossings as well. Neither was adopted. The varactor is a drawn block, so its widths change only with layout/whirl_varactor.tcl, a new extraction and its own configuration, and a Kvco 12 to 16 % lower changes the loop's bandwidth and peaking, so the model, loop and spur benches would have to be rerun on it. The crossing with high passives against fast transistors still misses (101.7 MHz/V), because its tail runs at 4.9 mA and 0.50 V a side (section 2), and a tail current that does not follow 1/R is the fix for that and for the tail pair's stress at hot (vco_cross_tail_stress_hot). The two what-if netlists and bias are kept in the run folders (a2/extracted, a3/extracted and a3/tree/circuits/whirl_bias.spice). Adopting attempt 3 would take a larger varactor layout (44 and 66 fingers a side), the bank's fixed capacitors at 11.03 µm, the replica tap in whirl_bias, and reruns of the varactor's configuration, the vco bench at tt, ss and ff and the model, loop and spur benches.
