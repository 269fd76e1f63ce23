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

## 5 Crossings

The crossings' attempts were run with the vco bench of commit fece810, whose kick run holds tail_fast high, so their tail currents and amplitudes read 2 to 4 % below those of attempt 3's crossing runs. Kvco comes from the lock runs, which that change does not touch. Attempt 4 keeps attempt 3's netlists and bias and sets the itail code as the controller could set it from an amplitude reading before calibration, so the band table, lock point, start-up gain and kick run are all read at that code. Attempt 5 runs attempt 2's netlists on the unchanged bench at the two crossings with high passives. Attempt 6 stands in for a tail reference that does not follow the resistor corner. On attempt 3's bias copy xmpb is widened by 370/325, the ratio of res_high_po's high to nominal sheet resistance, so ibias at high passives is what it would be at nominal ones. The copy of the worktree's benches, circuits and whirl package in /work/runs/kcross/tree carries attempt 3's replica tap, and its bench takes the code from WHATIF_ITAIL (`WHATIF_ITAIL=CODE python3 benches/vco.py OPTIONS --extracted /work/runs/kcross/a3x --dir /work/runs/kcross/NAME`, with the Makefile's options for each crossing and a3x a copy of /work/runs/kvco/a3/extracted, tree_rfree for attempt 6 and the worktree's bench with `--extracted /work/runs/kvco/a2/extracted` for attempt 5). Each run's command is in NAME.cmd beside its folder, and each took 3.8 to 4.9 core-minutes. The runs are listed in the following table.

| # | Change | Crossing | itail | Run folder under /work/runs/kcross | Kvco (MHz/V) | Lock band, vtune (V) | Fine range (steps) | Tail (mA) | Amplitude (V) | Peak gate (V) | Start-up gain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | attempt 3 | Passives high against fast | 11 | a4_phf_i3 | 81.1 | 6, 0.855 | 2.00 | 7.09 | 0.722 | 1.920 | 4.40 |
| 4 | attempt 3 | Passives high against fast | 10 | a4_phf_i2 | 95.6 | 6, 0.790 | 2.16 | 5.90 | 0.604 | 1.921 | 3.80 |
| 4 | attempt 3 | Slow and cold | 11 | a4_sc_i3 | 86.2 | 6, 0.807 | 1.92 | 7.62 | 0.770 | 1.818 | 4.83 |
| 4 | attempt 3 | Passives low against slow | 00 | a4_pls_i0 | 78.2 | 11, 0.783 | 2.30 | 7.56 | 0.615 | 1.827 | 4.01 |
| 4 | attempt 3 | Fast and hot at 1.71 V | 00 | a4_fhls_i0 | 71.0 | 11, 0.853 | 2.01 | 7.01 | 0.550 | 1.736 | 3.35 |
| 5 | attempt 2 | Passives high against fast | 01 | a5_phf | 96.8 | 6, 0.717 | 2.19 | 4.72 | 0.484 | 1.919 | 3.12 |
| 5 | attempt 2 | Slow and cold | 01 | a5_sc | 72.3 | 7, 0.938 | 2.06 | 5.04 | 0.508 | 1.736 | 3.47 |
| 6 | attempt 3, ibias at nominal resistors | Passives high against fast | 01 | a6_phf | 106.5 | 6, 0.808 | 2.25 | 5.14 | 0.508 | 1.919 | 3.37 |

Coverage, overlap (96 % or more) and steering stayed met in every run. The band steps barely move (largest 39.3 to 41.3 MHz, smallest 21.56 and 21.95 MHz at the two crossings run on code 00), so vco_cross_band_step stands as it was.

Kvco at the lock point is one reading of a curve whose slope changes by up to a factor of two across the range in which calibration can place the lock. The slopes of each run's lock band between the table's vtunes are given in the following table.

| Run | Crossing, itail | 0.4 to 0.625 V | 0.625 to 0.85 V | 0.85 to 1.075 V | 1.075 to 1.3 V |
|---|---|---|---|---|---|
| /work/runs/kvco/a3/phf | Passives high against fast, 01 | 73.3 | 102.0 | 105.9 | 66.5 |
| a4_phf_i2 | Passives high against fast, 10 | 83.7 | 95.9 | 87.6 | 61.3 |
| a4_phf_i3 | Passives high against fast, 11 | 89.5 | 89.3 | 73.7 | 53.3 |
| a6_phf | Passives high against fast, 01 | 74.7 | 101.1 | 101.2 | 63.0 |
| a5_phf | Passives high against fast, 01 | 62.5 | 98.3 | 105.4 | 66.5 |
| /work/runs/kvco/a3/slow_cold | Slow and cold, 01 | 137.5 | 117.5 | 67.7 | 3.6 |
| a4_sc_i3 | Slow and cold, 11 | 111.0 | 94.4 | 61.9 | 17.7 |
| a5_sc | Slow and cold, 01 | 122.9 | 107.1 | 65.3 | 3.3 |
| a4_pls_i0 | Passives low against slow, 00 | 65.2 | 76.3 | 75.0 | 53.6 |
| a4_fhls_i0 | Fast and hot at 1.71 V, 00 | 44.0 | 60.7 | 73.8 | 60.4 |

With high passives against fast transistors the low amplitude narrows the hump to about 0.6 to 1.1 V, and it peaks near 105 MHz/V with either varactor. Code 11 lifts the tail to 7.09 mA and the amplitude to 0.72 V, flattens the peak to 89 MHz/V and reads 81.1 MHz/V at the lock point, with the start-up gain and gate stress met. Code 10 (5.90 mA) is not enough. Attempt 6 raises the tail only from about 4.7 to 5.14 mA, since the PTAT share at -40 C sets most of the shortfall, and its lock falls on the peak (106.5 MHz/V). A reference that ignores the resistor corner therefore does not cure this crossing, which needs about 7 mA.

Code 11 cannot be chosen by the amplitude alone, however. Slow and cold differs from that crossing only in its process and supply, and at code 01 its amplitude is 0.521 V against 0.500 V in attempt 3's runs and 0.508 V against 0.484 V in attempt 5's. There the hump sits below the window's centre (107 to 138 MHz/V from 0.4 to 0.85 V at code 01), so the 72.3 and 73.2 MHz/V read at code 01 come from locks near 0.94 V, and with code 11 the lock moves to 0.807 V and reads 86.2 MHz/V. In the opposite direction code 00 at the crossing of low passives against slow transistors holds Kvco at 78.2 MHz/V with a start-up gain of 4.01 and 1.827 V of peak gate, so the amplitude loop that would clear vco_cross_tail_stress_hot does not cost Kvco there. At fast and hot on 1.71 V, the other crossing whose amplitude (0.77 V at code 01) would ask for code 00, Kvco is 71.0 MHz/V with 2.01 steps of fine range and a start-up gain of 3.35.

The best figure is attempt 3's varactor and bias with code 11 at high passives against fast transistors alone, 73.2 / 81.1 / 82.3 MHz/V at slow and cold, high passives against fast and sf hot (/work/runs/kvco/a3/slow_cold, /work/runs/kcross/a4_phf_i3 and /work/runs/kvco/a3/sf_hot, extracted layouts with the varactor's netlist and the bias changed as a what-if). It was not adopted, since nothing in the IP can tell those two crossings apart. The slow and cold figure also rests on where the lock falls in a band that is steep below 0.85 V. A varactor curve that holds its slope at cold below 84 MHz/V over 0.6 to 1.1 V, and not only at the lock point, is still needed.

## 6 Result

The best figure is attempt 2's, 76.4 / 78.5 / 82.5 MHz/V at tt / ss / ff with 2.15 / 1.80 / 2.41 steps of fine range, from the extracted layouts with the varactor's netlist changed as a what-if. It meets the budget at the three corners, with 1.5 MHz/V to spare at ff. Attempt 3 makes the level with the kit's devices, since vbvar feeds only the varactors, and meets it too, with 77.5 / 82.0 / 83.1 MHz/V and 2.27 / 1.92 / 2.52 steps, at two of the crossings as well. Neither was adopted. The varactor is a drawn block, so its widths change only with layout/whirl_varactor.tcl, a new extraction and its own configuration, and a Kvco 12 to 16 % lower changes the loop's bandwidth and peaking, so the model, loop and spur benches would have to be rerun on it. The crossing with high passives against fast transistors still misses (101.7 MHz/V), because its tail runs at 4.9 mA and 0.50 V a side (section 2). Section 5 shows that a tail reference that does not follow 1/R lifts that tail too little, and that itail code 11 meets the budget there but not at slow and cold. The two what-if netlists and bias are kept in the run folders (a2/extracted, a3/extracted and a3/tree/circuits/whirl_bias.spice). Adopting attempt 3 would take a larger varactor layout (44 and 66 fingers a side), the bank's fixed capacitors at 11.03 µm, the replica tap in whirl_bias, and reruns of the varactor's configuration, the vco bench at tt, ss and ff and the model, loop and spur benches.
